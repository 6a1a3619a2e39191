import math
from pathlib import Path

import numpy as np
import pytest

from rotsar import sndr

CASES = Path(__file__).resolve().parent / "cases"
POINTS = 4096
CYCLES = 1021
FULL_SCALE = 512    # peak of a full-scale sine in LSB


def quantised(peak, cycles=CYCLES, noise=0.0, third=0.0, seed=1):
    """Mid-riser 10-bit converter, 511/512 transition at zero, clipped at codes 0 and 1023."""
    phase = 2 * np.pi * cycles * np.arange(POINTS) / POINTS
    level = peak * np.sin(phase) + third * np.sin(3 * phase)
    if noise:
        level = level + np.random.default_rng(seed).normal(0.0, noise, POINTS)
    return np.clip(np.floor(level + 512), 0, 1023).astype(int)


def expected_db(peak, noise=0.0, third=0.0):
    return 10 * math.log10(peak ** 2 / 2 / (1 / 12 + noise ** 2 + third ** 2 / 2))


# KNOWN ANSWERS

def test_ideal_full_scale():
    result = sndr.measure(quantised(FULL_SCALE), CYCLES)
    assert result.sndr_db == pytest.approx(61.96, abs=0.1)
    assert result.enob_bits == pytest.approx(10.0, abs=0.02)
    assert result.amplitude_lsb == pytest.approx(512, abs=0.1)
    assert result.sfdr_db > result.sndr_db + 10


def test_minus_one_dbfs():
    full = sndr.sndr_db(quantised(FULL_SCALE), CYCLES)
    reduced = sndr.sndr_db(quantised(FULL_SCALE * 10 ** (-1 / 20)), CYCLES)
    assert reduced == pytest.approx(60.96, abs=0.1)
    assert full - reduced == pytest.approx(1.0, abs=0.05)


def test_half_amplitude():
    result = sndr.measure(quantised(FULL_SCALE / 2), CYCLES)
    assert result.sndr_db == pytest.approx(expected_db(FULL_SCALE / 2), abs=0.1)
    assert result.amplitude_lsb == pytest.approx(256, abs=0.1)


def test_gaussian_noise():
    peak = 0.9 * FULL_SCALE
    assert sndr.sndr_db(quantised(peak, noise=1.0), CYCLES) == pytest.approx(expected_db(peak, noise=1.0), abs=0.2)
    assert sndr.sndr_db(quantised(peak, noise=2.0), CYCLES) == pytest.approx(expected_db(peak, noise=2.0), abs=0.2)


def test_third_harmonic():
    peak = 0.9 * FULL_SCALE
    third = peak * 10 ** (-50 / 20)
    result = sndr.measure(quantised(peak, third=third), CYCLES)
    assert result.sfdr_db == pytest.approx(50.0, abs=0.1)
    assert result.sndr_db == pytest.approx(expected_db(peak, third=third), abs=0.1)


def test_sign_of_the_record():
    # SNDR is blind to the sign of the input, so a mirrored record reads the same.
    codes = quantised(0.9 * FULL_SCALE, noise=1.0)
    assert sndr.sndr_db(1023 - codes, CYCLES) == pytest.approx(sndr.sndr_db(codes, CYCLES), abs=0.02)


def test_enob_formula():
    assert sndr.enob(61.96) == pytest.approx(10.0)
    assert sndr.enob(1.76) == 0.0
    assert sndr.enob(49.92) == pytest.approx(8.0)


def test_odd_length():
    phase = 2 * np.pi * 1024 * np.arange(4095) / 4095
    codes = np.clip(np.floor(FULL_SCALE * np.sin(phase) + 512), 0, 1023).astype(int)
    assert sndr.sndr_db(codes, 1024) == pytest.approx(61.96, abs=0.1)


# REFUSED RECORDS

@pytest.mark.parametrize("codes", [[], [[512, 513], [511, 512]], [512, 512.5, 511], [512, 1024, 511],
                                   [512, -1, 511], ["512", "513"], [512, float("nan"), 511]])
def test_garbled_record(codes):
    with pytest.raises(ValueError):
        sndr.measure(codes, 1)


@pytest.mark.parametrize("cycles", [0, -3, 2048, 3075, 1024, 1021.0])
def test_cycles_outside_or_sharing_a_factor(cycles):
    with pytest.raises(ValueError):
        sndr.measure(quantised(FULL_SCALE), cycles)


@pytest.mark.parametrize("cycles", [1019, 1023, 3])
def test_wrong_cycles(cycles):
    with pytest.raises(ValueError, match="not the signal bin"):
        sndr.measure(quantised(FULL_SCALE), cycles)


def test_not_coherent():
    with pytest.raises(ValueError, match="largest bin is 1000"):
        sndr.measure(quantised(0.9 * FULL_SCALE, cycles=1000.5), CYCLES)


def test_strong_spur():
    codes = quantised(0.4 * FULL_SCALE, third=0.5 * FULL_SCALE)
    with pytest.raises(ValueError, match="not the signal bin"):
        sndr.measure(codes, CYCLES)


def test_constant_record():
    with pytest.raises(ValueError):
        sndr.measure(np.full(POINTS, 512), CYCLES)


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    record.write_text("\n".join(str(code) for code in quantised(FULL_SCALE)) + "\n\n")
    assert sndr.main([str(record), "--cycles", str(CYCLES)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["sndr_db", "enob_bits", "sfdr_db"]
    assert float(printed["sndr_db"]) == pytest.approx(61.96, abs=0.1)
    assert float(printed["enob_bits"]) == pytest.approx(10.0, abs=0.02)


def test_command_line_bits(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    record.write_text("\n".join(str(code // 4) for code in quantised(FULL_SCALE)))
    assert sndr.main([str(record), "--cycles", str(CYCLES), "--bits", "8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(49.92, abs=0.15)
    assert sndr.main([str(record), "--cycles", str(CYCLES), "--bits", "7"]) == 1


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_gap.txt", "nothing_here.txt"])
def test_command_line_refuses(name, capsys):
    assert sndr.main([str(CASES / name), "--cycles", "1"]) == 1
    assert "sndr:" in capsys.readouterr().err


def test_command_line_needs_cycles(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("512\n")
    with pytest.raises(SystemExit) as stop:
        sndr.main([str(record)])
    assert stop.value.code != 0
