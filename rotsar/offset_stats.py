import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rotsar.extremes import worst

HEADER = ["row", "where", "value", "unit", "netlist"]
UNIT = "mV"


@dataclass
class Statistics:
    count: int
    mean_mv: float
    sigma_mv: float     # sample standard deviation, n - 1
    worst_mv: float


def statistics(values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("an offset is not a number") from None
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"{values.size} offsets, at least 2 needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset is not finite")
    return Statistics(count=len(values), mean_mv=float(values.mean()), sigma_mv=float(values.std(ddof=1)),
                      worst_mv=worst(values))


# INPUT FILES

def plain_values(path, lines):
    """One offset in mV a line. Blank lines are allowed only at the end."""
    while lines and not lines[-1].strip():
        lines.pop()
    values = []
    for number, line in enumerate(lines, start=1):
        try:
            values.append(float(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not a number") from None
    return values


def table_values(path, lines, row, corner=None, netlist=None):
    """Values of one row of a sign-off values table. A corner must equal the first word of `where`."""
    values, netlists = [], set()
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, value, unit, source = fields
        if name != row or (corner and where.split()[:1] != [corner]) or (netlist and source != netlist):
            continue
        if unit != UNIT:
            raise ValueError(f"{path}:{number}: {row} is in {unit or 'no unit'}, not {UNIT}")
        try:
            values.append(float(value))
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
        netlists.add(source)

    if not values:
        chosen = " ".join(word for word in (corner, netlist) if word)
        raise ValueError(f"{path} has no {row} row" + (f" for {chosen}" if chosen else ""))
    # Values of the schematic and of the extracted netlist are never pooled.
    if len(netlists) > 1:
        raise ValueError(f"{row} holds {', '.join(sorted(netlists))} values, so a netlist must be chosen")
    return values


def read_values(path, row=None, corner=None, netlist=None):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if lines and lines[0].strip() == ",".join(HEADER):
        if not row:
            raise ValueError(f"{path} is a values table, so a row must be chosen")
        return table_values(path, lines, row, corner, netlist)
    if row or corner or netlist:
        raise ValueError(f"{path} is not a values table, so no row, corner or netlist can be chosen")
    return plain_values(path, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.offset_stats")
    parser.add_argument("file", help="one offset in mV a line, or a sign-off values.csv")
    parser.add_argument("--row", help="row of the values table, such as offset_after_calibration")
    parser.add_argument("--corner", help="first word of where, such as tt")
    parser.add_argument("--netlist", help="schematic or extracted, when the row holds both")
    arguments = parser.parse_args(argv)
    try:
        result = statistics(read_values(arguments.file, arguments.row, arguments.corner, arguments.netlist))
    except (ValueError, OSError) as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    print(f"count = {result.count}")
    print(f"mean_mv = {result.mean_mv:.4f}")
    print(f"sigma_mv = {result.sigma_mv:.4f}")
    print(f"worst_mv = {result.worst_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
