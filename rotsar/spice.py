import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def run(body, name):
    """Run a deck made of the corner's header, the cells and BODY; return the log text."""
    folder = Path(environment("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n"
                    f'.include "{environment("SIGNOFF_HEADER")}"\n'
                    f'.include "{environment("SIGNOFF_NETLIST")}"\n'
                    f"{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"{deck}: " + (found.group(0) if found else f"exit code {done.returncode}"))
    return log


def values(log, name):
    """Every number printed as 'NAME = number', in order."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    return [float(number) for number in found]
