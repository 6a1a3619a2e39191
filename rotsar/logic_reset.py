import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rotsar import spice

ROOT = Path(__file__).resolve().parents[1]
ENGINE = ROOT / "rtl" / "rotsar_sar.sv"
TESTBENCH = ROOT / "benches" / "rotsar_sar_reset_tb.sv"
TOP = "rotsar_sar_reset_tb"
FIGURES = ("unknown_outputs", "wrong_reset_levels")
END = "reset test complete"
LINE = re.compile(r"^(?:(?P<figure>\w+) = (?P<value>\d+)"
                  r"|unknown output (?P<bit>\w+(?:\[\d+\])?)"
                  r"|wrong reset level (?P<signal>\w+): \S+, expected \d+)$")


class ReadError(RuntimeError):
    pass


def read_log(text):
    """The two figures of the reset testbench, checked against the bits and signals that it names."""
    values = {name: [] for name in FIGURES}
    bits, signals, ended = [], [], False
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
            raise ReadError(f"line {number} is not a line of the reset testbench: {line!r}")
        if found["figure"]:
            values[found["figure"]].append(int(found["value"]))
        elif found["bit"]:
            bits.append(found["bit"])
        else:
            signals.append(found["signal"])

    if not ended:
        raise ReadError(f"no {END!r} line, so the run stopped early")
    for name, found in values.items():
        if len(found) != 1:
            raise ReadError(f"{name} printed {len(found)} times")
    figures = {name: found[0] for name, found in values.items()}

    # every bit and signal is named once, and the counts must agree
    if len(set(bits)) != len(bits) or len(bits) != figures["unknown_outputs"]:
        raise ReadError(f"unknown_outputs = {figures['unknown_outputs']} but {len(bits)} bits are named")
    if len(set(signals)) != len(signals) or len(signals) != figures["wrong_reset_levels"]:
        raise ReadError(f"wrong_reset_levels = {figures['wrong_reset_levels']} "
                        f"but {len(signals)} signals are named")
    return figures


def simulate(engine, folder):
    """Compile the engine with the reset testbench in folder, run it and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on the PATH")
    if not engine.is_file():
        raise spice.SimulationError(f"{engine} is missing")

    program = folder / "rotsar_sar_reset.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program),
                               str(engine), str(TESTBENCH)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise spice.SimulationError(f"iverilog failed on {engine}, see {folder / 'compile.log'}")

    ran = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "logic_reset.log").write_text(log)
    if ran.returncode != 0:
        raise spice.SimulationError(f"vvp exited with {ran.returncode}, see {folder / 'logic_reset.log'}")
    return log


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.logic_reset")
    parser.add_argument("--engine", type=Path, default=ENGINE)
    options = parser.parse_args(arguments)
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        log = simulate(options.engine.resolve(), folder)
        figures = read_log(log)
    except (spice.SimulationError, ReadError, OSError) as error:
        print(f"logic reset bench failed: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("unknown output", "wrong reset level")):
            print(line)

    # A run that completes exits 0 whatever it found. A non-zero exit makes signoff drop the figures and
    # report the rows as not measured, where they should read as missed.
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
