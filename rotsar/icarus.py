import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from rotsar import spice


def simulate(sources, top, folder, name):
    """Compile sources in Icarus with top as the root, run the program in folder and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on the PATH")
    for source in sources:
        if not source.is_file():
            raise spice.SimulationError(f"{source} is missing")

    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program),
                               *(str(source) for source in sources)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise spice.SimulationError(f"iverilog failed on {sources[0]}, see {folder / 'compile.log'}")

    ran = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise spice.SimulationError(f"vvp exited with {ran.returncode}, see {folder / f'{name}.log'}")
    return log


class ReadError(RuntimeError):
    pass


def read_lines(text, end, pattern, figures, testbench):
    """The figures that a testbench prints once each as 'name = count', and the match of every other
    line, which must all fit pattern and come before the end line."""
    values = {name: [] for name in figures}
    others, ended = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise ReadError(f"line {number} follows the end marker: {line!r}")
        if line == end:
            ended = True
            continue

        found = pattern.match(line)
        if not found or found["figure"] and found["figure"] not in values:
            raise ReadError(f"line {number} is not a line of the {testbench}: {line!r}")
        if found["figure"]:
            values[found["figure"]].append(int(found["value"]))
        else:
            others.append(found)

    if not ended:
        raise ReadError(f"no {end!r} line, so the run stopped early")
    for name, found in values.items():
        if len(found) != 1:
            raise ReadError(f"{name} printed {len(found)} times")
    return {name: found[0] for name, found in values.items()}, others


def bench(arguments, program, engine, simulate, read_log, prefixes, label):
    """A command bench on the engine's RTL: run it in SIGNOFF_DIR, print the lines that name what went
    wrong, then the figures. A run that completes exits 0 whatever it found, because a non-zero exit
    makes signoff report the rows as not measured where they should read as missed."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("--engine", type=Path, default=engine)
    options = parser.parse_args(arguments)
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        log = simulate(options.engine.resolve(), folder)
        figures = read_log(log)
    except (spice.SimulationError, ReadError, OSError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(prefixes):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
