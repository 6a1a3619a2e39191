import argparse
import math
import operator
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 10


@dataclass
class Measurement:
    sndr_db: float
    enob_bits: float
    sfdr_db: float
    amplitude_lsb: float    # peak of the signal bin


# CODE RECORDS

def checked_codes(codes, bits=BITS):
    """The record as integer codes, or ValueError for an empty, fractional or out-of-range one."""
    if bits < 2:
        raise ValueError(f"{bits} bits are too few")
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the record holds no codes")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError("the record holds a value that is not an integer code")
    elif values.dtype.kind not in "iu":
        raise ValueError(f"the record holds {values.dtype} values, not codes")
    values = values.astype(np.int64)
    outside = np.flatnonzero((values < 0) | (values > 2 ** bits - 1))
    if len(outside):
        raise ValueError(f"code {values[outside[0]]} at point {outside[0]} is outside 0 to {2 ** bits - 1}")
    return values


def read_codes(path, bits=BITS):
    """One integer code a line. Blank lines are allowed only at the end."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    codes = []
    for number, line in enumerate(lines, start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not an integer code") from None
    if not codes:
        raise ValueError(f"{path} holds no codes")
    return checked_codes(codes, bits)


# SPECTRUM

def measure(codes, cycles, bits=BITS):
    """SNDR, ENOB and SFDR of a record holding exactly `cycles` periods of a sine, with no window."""
    codes = checked_codes(codes, bits)
    length = len(codes)
    try:
        cycles = operator.index(cycles)
    except TypeError:
        raise ValueError(f"cycles {cycles!r} is not an integer") from None
    if not 0 < cycles < length / 2:
        raise ValueError(f"{cycles} cycles in {length} points is not between DC and Nyquist")
    if math.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles and {length} points share the factor {math.gcd(cycles, length)}")

    # One-sided power. Every bin but DC and an even record's Nyquist bin stands for two.
    power = np.abs(np.fft.rfft(codes.astype(float))) ** 2
    power[1:(length + 1) // 2] *= 2
    bins = power[1:]
    signal = bins[cycles - 1]
    others = np.delete(bins, cycles - 1)

    largest = int(np.argmax(bins)) + 1
    if others.max() >= signal:
        raise ValueError(f"the largest bin is {largest}, not the signal bin {cycles}, "
                         f"so the record is not coherent or the cycles are wrong")
    if others.sum() == 0:
        raise ValueError("the record holds no noise, so the SNDR is unbounded")

    sndr = 10 * math.log10(signal / others.sum())
    return Measurement(sndr_db=sndr, enob_bits=enob(sndr), sfdr_db=10 * math.log10(signal / others.max()),
                       amplitude_lsb=math.sqrt(2 * signal) / length)


def sndr_db(codes, cycles, bits=BITS):
    return measure(codes, cycles, bits).sndr_db


def enob(sndr):
    return (sndr - 1.76) / 6.02


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.sndr")
    parser.add_argument("file", help="one code a line")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    parser.add_argument("--bits", type=int, default=BITS)
    arguments = parser.parse_args(argv)
    try:
        result = measure(read_codes(arguments.file, arguments.bits), arguments.cycles, arguments.bits)
    except (ValueError, OSError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"enob_bits = {result.enob_bits:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
