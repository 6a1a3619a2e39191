import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rotsar import spice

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


class ReadError(RuntimeError):
    pass


def read_log(text):
    """Checks and failures of the logic testbench, with one failure line for every failure counted."""
    values = {name: [] for name in FIGURES}
    failed, ended = 0, False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise ReadError(f"line {number} follows the end marker: {line!r}")
        if line == END:
            ended = True
            continue

        found = LINE.match(line)
        if not found or found["figure"] and found["figure"] not in values:
            raise ReadError(f"line {number} is not a line of the logic testbench: {line!r}")
        if found["figure"]:
            values[found["figure"]].append(int(found["value"]))
        else:
            failed += 1

    if not ended:
        raise ReadError(f"no {END!r} line, so the run stopped early")
    for name, found in values.items():
        if len(found) != 1:
            raise ReadError(f"{name} printed {len(found)} times")
    figures = {name: found[0] for name, found in values.items()}

    if figures["failures"] != failed:
        raise ReadError(f"failures = {figures['failures']} but {failed} failure lines")
    if figures["failures"] > figures["checks"]:
        raise ReadError(f"failures = {figures['failures']} is more than checks = {figures['checks']}")
    return figures


def simulate(engine, folder):
    """Compile the engine and the model with the logic testbench in folder, run it and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on the PATH")
    if not engine.is_file():
        raise spice.SimulationError(f"{engine} is missing")
    shutil.copyfile(PARAMETERS, folder / "model_parameters.txt")

    program = folder / "rotsar_logic.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program),
                               str(engine), str(MODEL), str(TESTBENCH)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise spice.SimulationError(f"iverilog failed on {engine}, see {folder / 'compile.log'}")

    ran = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "logic_bench.log").write_text(log)
    if ran.returncode != 0:
        raise spice.SimulationError(f"vvp exited with {ran.returncode}, see {folder / 'logic_bench.log'}")
    return log


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.logic_bench")
    parser.add_argument("--engine", type=Path, default=ENGINE)
    options = parser.parse_args(arguments)
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        log = simulate(options.engine.resolve(), folder)
        figures = read_log(log)
    except (spice.SimulationError, ReadError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith("failure "):
            print(line)

    # A run that completes exits 0 whatever it found, because a non-zero exit makes signoff report the
    # rows as not measured where they should read as missed.
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
