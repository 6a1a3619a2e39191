import argparse
import sys
from dataclasses import dataclass

import numpy as np

from rotsar import plots
from rotsar.extremes import worst
from rotsar.sndr import BITS, checked_codes, read_codes

INPUTS = ("sine", "ramp")
MIN_HITS = 16


@dataclass
class Linearity:
    codes: np.ndarray       # inner codes, 1 to 2**bits - 2
    dnl: np.ndarray         # LSB
    inl: np.ndarray         # LSB, at the upper transition of each code
    missing: list
    dnl_max: float
    dnl_min: float
    inl_max: float
    inl_min: float
    dnl_worst: float
    inl_worst: float


def transitions(hits, input):
    """Transition levels 1 to 2**bits - 1 in arbitrary units, from the share of hits below each."""
    below = np.cumsum(hits)[:-1] / hits.sum()
    if input == "ramp":
        return below
    # Arcsine density. Centre and amplitude of the sine only scale and shift the levels, and the
    # endpoint fit removes both.
    return -np.cos(np.pi * below)


def dnl_inl(codes, bits=BITS, input="sine", min_hits=MIN_HITS):
    """DNL and INL by code density over the codes inside the two end codes, which take the overrange."""
    if input not in INPUTS:
        raise ValueError(f"input {input!r} is not one of {', '.join(INPUTS)}")
    if min_hits < 1:
        raise ValueError(f"min_hits of {min_hits} is not a count")
    codes = checked_codes(codes, bits)
    top = 2 ** bits - 1
    hits = np.bincount(codes, minlength=top + 1)

    # RECORD CHECKS
    inner = hits[1:top]
    if inner.sum() < min_hits * len(inner):
        raise ValueError(f"{inner.sum() / len(inner):.1f} hits per code on average, {min_hits} needed")
    # The input must overdrive both ends, so every transition is crossed. Each end code must hold at
    # least the hits of the code beside it, which a sine meets from about a third of an LSB beyond
    # the last transition and a ramp from about one LSB.
    for end, beside in ((0, 1), (top, top - 1)):
        if hits[end] == 0:
            raise ValueError(f"end code {end} holds no hits, so the input does not reach that end")
        if hits[end] < hits[beside]:
            raise ValueError(f"end code {end} holds {hits[end]} hits, fewer than the {hits[beside]} of code "
                             f"{beside}, so the input does not overdrive that end")

    # ENDPOINT FIT
    levels = transitions(hits, input)
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / len(widths)
    dnl = widths / lsb - 1
    inl = np.cumsum(dnl)

    return Linearity(codes=np.arange(1, top), dnl=dnl, inl=inl,
                     missing=[int(code) for code in np.flatnonzero(inner == 0) + 1],
                     dnl_max=float(dnl.max()), dnl_min=float(dnl.min()), inl_max=float(inl.max()),
                     inl_min=float(inl.min()), dnl_worst=worst(dnl), inl_worst=worst(inl))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.linearity")
    parser.add_argument("file", help="one code a line")
    parser.add_argument("--input", choices=INPUTS, required=True, help="shape of the stimulus")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--min-hits", type=int, default=MIN_HITS, help="hits per inner code on average")
    parser.add_argument("--plot", help="PNG of DNL and INL against code")
    arguments = parser.parse_args(argv)
    try:
        result = dnl_inl(read_codes(arguments.file, arguments.bits), arguments.bits, arguments.input,
                         arguments.min_hits)
        if arguments.plot:
            plots.linearity(result, arguments.plot, f"code density of {len(read_codes(arguments.file))} codes")
    except (ValueError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"inl_min_lsb = {result.inl_min:.4f}")
    missing = " ".join(str(code) for code in result.missing)
    print(f"missing_codes = {len(result.missing)}" + (f" ({missing})" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
