"""Benches that hold a copy of a cell's devices keep the cell's sizes."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ("w", "l", "ng", "as", "ad", "ps", "pd")


def sizes(line):
    """Model and size parameters of one transistor line."""
    words = line.split(";")[0].split()
    found = dict(word.split("=", 1) for word in words if "=" in word)
    model = [word for word in words if "=" not in word][-1]
    return model, {key: found.get(key) for key in SIZES}


def device(path, name):
    """The line of one instance in a netlist, which must be there once."""
    lines = [line for line in path.read_text().splitlines() if line.split() and line.split()[0] == name]
    if len(lines) != 1:
        raise LookupError(f"{path.name} holds {len(lines)} lines for {name}, not one")
    return lines[0]


@pytest.mark.parametrize("replica, cell", [("Xfront_tail", "Xtail"), ("Xfront_p", "Xin_p"), ("Xfront_n", "Xin_n")])
def test_noise_bench_latch_front_end(replica, cell):
    own = sizes(device(ROOT / "benches" / "comparator_noise.sp", replica))
    assert own == sizes(device(ROOT / "cells" / "rotsar_latch.spice", cell))


def test_layout_bench_bias_diode():
    own = sizes(device(ROOT / "benches" / "comparator_layout.sp", "Xdiode"))
    assert own == sizes(device(ROOT / "cells" / "rotsar_bias.spice", "Xdiode"))


def test_sizes_see_a_changed_width():
    line = device(ROOT / "cells" / "rotsar_latch.spice", "Xin_p")
    assert sizes(line) != sizes(line.replace("w=8u", "w=4u"))


def test_missing_device_fails():
    with pytest.raises(LookupError):
        device(ROOT / "cells" / "rotsar_latch.spice", "Xnokit")
