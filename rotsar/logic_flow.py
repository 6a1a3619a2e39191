import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "rotsar_sar" / "base"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"slack (\w+) setup ({NUMBER}) hold ({NUMBER})")
DERATE_LINE = re.compile(rf"derate (late|early) ({NUMBER}) ({NUMBER})")
POWER_TOTAL = re.compile(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%")


class ReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# REPORT PARSING

def route_violations(route_log, drc_report):
    """Violations left by detailed routing.

    The router's last count in its log must agree with the entries of its DRC report, which is empty
    when the count is zero.
    """
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the detailed route log holds no violation count")
    entries = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unparsed line in the DRC report: {line!r}")
    count = int(counts[-1])
    if count != entries:
        raise ReportError(f"the route log counts {count} violations and the DRC report lists {entries}")
    return count


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, from the read-back's slack lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed slack line: {line!r}")
        corner = match.group(1)
        if corner in found:
            raise ReportError(f"corner {corner} is reported twice")
        found[corner] = (float(match.group(2)), float(match.group(3)))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    setup = min(found[corner][0] for corner in corners)
    hold = min(found[corner][1] for corner in corners)
    return setup, hold


def derate_percent(text):
    """The smaller of the late and early derates in percent, from one path timed with and without them."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("derate"):
            continue
        match = DERATE_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed derate line: {line!r}")
        derated, plain = float(match.group(2)), float(match.group(3))
        if plain <= 0:
            raise ReportError(f"path delay without derate is {plain} ns: {line!r}")
        found[match.group(1)] = derated / plain
    if set(found) != {"late", "early"}:
        raise ReportError("the read-back needs both a late and an early derate line")
    late = (found["late"] - 1) * 100
    early = (1 - found["early"]) * 100
    return round(min(late, early), 2)


def total_power_uw(text):
    """Total power in uW from the Total row of report_power, which is in watts."""
    rows = [line for line in text.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise ReportError(f"expected one Total row from report_power, found {len(rows)}")
    match = POWER_TOTAL.fullmatch(rows[0].strip())
    if not match:
        raise ReportError(f"unparsed power row: {rows[0]!r}")
    return float(match.group(4)) * 1e6


def tool_messages(text):
    """Warnings and errors of the read-back, which leave its figures in doubt."""
    return [line for line in text.splitlines() if re.match(r"\s*\[(WARNING|ERROR)", line)]


# FLOW AND READ-BACK

def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise ReportError(f"{' '.join(str(part) for part in command)} exited with {result.returncode}, see {log}")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        print("logic_flow: SIGNOFF_DIR is not set; it names the folder for the flow's run", file=sys.stderr)
        return 1
    if not os.environ.get("FLOW_HOME"):
        print("logic_flow: FLOW_HOME is not set; it names the ORFS flow folder", file=sys.stderr)
        return 1
    out = Path(signoff_dir).resolve()
    work = out / "orfs"

    try:
        # A fresh work folder, so make rebuilds every step
        if work.exists():
            shutil.rmtree(work)
        out.mkdir(parents=True, exist_ok=True)
        run([FLOW / "run.sh", work], out / "flow.log")

        results = work / "results" / STAGE
        env = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(FLOW / "rotsar_sar.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-exit", FLOW / "read_back.tcl"], out / "read_back.log", env)
        text = read(out / "read_back.log")
        messages = tool_messages(text)
        if messages:
            raise ReportError(f"the read-back reported {messages[0].strip()!r}, see {out / 'read_back.log'}")

        violations = route_violations(read(work / "logs" / STAGE / "5_2_route.log"),
                                      read(work / "reports" / STAGE / "5_route_drc.rpt"))
        setup, hold = worst_slacks(text)
        derate = derate_percent(text)
        power = total_power_uw(text)
    except (ReportError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_percent = {derate:.2f}")
    print(f"logic_power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
