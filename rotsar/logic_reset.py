import re
import sys
from pathlib import Path

from rotsar import icarus

ROOT = Path(__file__).resolve().parents[1]
ENGINE = ROOT / "rtl" / "rotsar_sar.sv"
TESTBENCH = ROOT / "benches" / "rotsar_sar_reset_tb.sv"
TOP = "rotsar_sar_reset_tb"
FIGURES = ("unknown_outputs", "wrong_reset_levels")
END = "reset test complete"
LINE = re.compile(r"^(?:(?P<figure>\w+) = (?P<value>\d+)"
                  r"|unknown output (?P<bit>\w+(?:\[\d+\])?)"
                  r"|wrong reset level (?P<signal>\w+): \S+, expected \d+)$")


ReadError = icarus.ReadError


def read_log(text):
    """The two figures of the reset testbench, checked against the bits and signals that it names."""
    figures, lines = icarus.read_lines(text, END, LINE, FIGURES, "reset testbench")
    bits = [found["bit"] for found in lines if found["bit"]]
    signals = [found["signal"] for found in lines if not found["bit"]]

    # every bit and signal is named once, and the counts must agree
    if len(set(bits)) != len(bits) or len(bits) != figures["unknown_outputs"]:
        raise ReadError(f"unknown_outputs = {figures['unknown_outputs']} but {len(bits)} bits are named")
    if len(set(signals)) != len(signals) or len(signals) != figures["wrong_reset_levels"]:
        raise ReadError(f"wrong_reset_levels = {figures['wrong_reset_levels']} "
                        f"but {len(signals)} signals are named")
    return figures


def simulate(engine, folder):
    """Compile the engine with the reset testbench in folder, run it and return its output."""
    return icarus.simulate([engine, TESTBENCH], TOP, folder, "rotsar_sar_reset")


def main(arguments):
    return icarus.bench(arguments, "python3 -m rotsar.logic_reset", ENGINE, simulate, read_log, ("unknown output", "wrong reset level"), "logic reset bench")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
