import re
import shutil
import sys
from pathlib import Path

from rotsar import icarus

ROOT = Path(__file__).resolve().parents[1]
ENGINE = ROOT / "rtl" / "rotsar_sar.sv"
MODEL = ROOT / "rtl" / "rotsar_model.sv"
TESTBENCH = ROOT / "benches" / "rotsar_logic_tb.sv"
TOP = "rotsar_logic_tb"

# Typical figures of the design (binary weights at a gain of 0.94, offsets of a few mV, a trim step of
# 0.93 mV, 0.3 mV rms of comparator noise), not the figures of a corner run. The model reads them
# from model_parameters.txt in the folder where it runs.
PARAMETERS = ROOT / "tests" / "cases" / "logic_bench_model.txt"

FIGURES = ("checks", "failures")
END = "logic bench complete"
LINE = re.compile(r"^(?:(?P<figure>\w+) = (?P<value>\d+)|failure (?P<case>\w+): .+)$")


ReadError = icarus.ReadError


def read_log(text):
    """Checks and failures of the logic testbench, with one failure line for every failure counted."""
    figures, lines = icarus.read_lines(text, END, LINE, FIGURES, "logic testbench")
    failed = len(lines)

    if figures["failures"] != failed:
        raise ReadError(f"failures = {figures['failures']} but {failed} failure lines")
    if figures["failures"] > figures["checks"]:
        raise ReadError(f"failures = {figures['failures']} is more than checks = {figures['checks']}")
    return figures


def simulate(engine, folder):
    """Compile the engine and the model with the logic testbench in folder, run it and return its output."""
    shutil.copyfile(PARAMETERS, folder / "model_parameters.txt")
    return icarus.simulate([engine, MODEL, TESTBENCH], TOP, folder, "rotsar_logic")


def main(arguments):
    return icarus.bench(arguments, "python3 -m rotsar.logic_bench", ENGINE, simulate, read_log, "failure ", "logic bench")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
