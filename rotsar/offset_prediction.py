import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rotsar import mismatch_fit, spice, threshold
from rotsar.mismatch_fit import FitError

CORNERS = ("tt", "ss_cold", "ff_hot")
MIDDLE = 32
PROBE = 1e-3  # V of differential input for the gain
KIT_FILE = "models/sg13g2_moslv_mismatch.lib"

# The hand analysis takes 0.3 of a cross-coupled pair's threshold difference at the latch input.
CROSS_REFERRAL = 0.3

PREAMP, TRIM, LATCH = "xcomparator.xpreamp", "xcomparator.xtrim", "xcomparator.xlatch"
# The segment of each trim group that the probe reads, and its unit fingers (cells/rotsar_trimdac.py).
PROBED_SEGMENTS = {5: ("5a", 8), 4: ("4a", 8), 3: ("3", 8), 2: ("2", 4), 1: ("1", 2), 0: ("0", 1)}
DEVICES = {
    "pair_p": (f"{PREAMP}.xin_p", "pmos"),
    "pair_n": (f"{PREAMP}.xin_n", "pmos"),
    "load_p": (f"{PREAMP}.xload_p", "nmos"),
    "load_n": (f"{PREAMP}.xload_n", "nmos"),
    **{f"unit{bit}": (f"{TRIM}.xunit{segment}", "pmos") for bit, (segment, _) in PROBED_SEGMENTS.items()},
    "latch_pair": (f"{LATCH}.xin_p", "pmos"),
    "cross_p": (f"{LATCH}.xcross_pp", "pmos"),
    "cross_n": (f"{LATCH}.xcross_np", "nmos"),
}
QUANTITIES = ("gm", "ids", "w", "l")


@dataclass(frozen=True)
class Group:
    gm: float       # S
    current: float  # A
    area: float     # um2


@dataclass(frozen=True)
class Point:
    corner: str
    gm_pair: float
    current_pair: float
    gm_load: float
    current_load: float
    area_pair: float
    area_load: float
    groups: tuple
    area_latch_pair: float
    area_cross_p: float
    area_cross_n: float
    gain: float
    common_mode: float  # V at the latch input
    outputs: tuple      # outp, outn in V at zero input


@dataclass(frozen=True)
class Prediction:
    pair: float   # mV at the comparator input
    loads: float
    trim: float
    latch_input: float  # mV at the latch input
    latch: float
    total: float


def kit_coefficients():
    """Pair coefficients of the kit's mismatch library, in the units of the fit."""
    path = mismatch_fit.models_folder() / KIT_FILE
    if not path.is_file():
        raise FitError(f"{path} is missing")
    text = path.read_text()
    found = {}
    for kind in mismatch_fit.KINDS:
        for name, key, scale in (("delvto", "avt", 1e3), ("factuo", "abeta", 1e2)):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*({spice.NUMBER})\s*$", text, re.M)
            if not match:
                raise FitError(f"{path}: no {name} coefficient for {kind}")
            unit = "mv_um" if key == "avt" else "pct_um"
            found[f"{key}_{kind}_{unit}"] = math.sqrt(2) * scale * float(match.group(1))
    return found


def sigmas(coefficients, kind, area):
    """Pair sigma of the threshold in V and of beta as a fraction, for one gate area in um2."""
    root = math.sqrt(area)
    return (1e-3 * coefficients[f"avt_{kind}_mv_um"] / root,
            1e-2 * coefficients[f"abeta_{kind}_pct_um"] / root)


def predict(point, coefficients):
    """Offset sigma before trim at the comparator input, term by term, in mV."""
    vt, beta = sigmas(coefficients, "pmos", point.area_pair)
    pair = math.hypot(vt, point.current_pair / point.gm_pair * beta)

    vt, beta = sigmas(coefficients, "nmos", point.area_load)
    loads = point.gm_load / point.gm_pair * math.hypot(vt, point.current_load / point.gm_load * beta)

    # Every group of the trim DAC steers its current into one load, so each adds its own current error.
    # A group's sigma is that of a pair of its area over the square root of two.
    current = 0.0
    for group in point.groups:
        vt, beta = sigmas(coefficients, "pmos", group.area)
        current += (group.gm * vt) ** 2 / 2 + (group.current * beta) ** 2 / 2
    trim = math.sqrt(current) / point.gm_pair

    latch_input = math.sqrt(sigmas(coefficients, "pmos", point.area_latch_pair)[0] ** 2
                            + (CROSS_REFERRAL * sigmas(coefficients, "pmos", point.area_cross_p)[0]) ** 2
                            + (CROSS_REFERRAL * sigmas(coefficients, "nmos", point.area_cross_n)[0]) ** 2)
    latch = latch_input / point.gain
    total = math.sqrt(pair ** 2 + loads ** 2 + trim ** 2 + latch ** 2)
    return Prediction(*(1e3 * value for value in (pair, loads, trim, latch_input, latch, total)))


# OPERATING POINT

def probe_name(key, quantity):
    path, kind = DEVICES[key]
    return f"@n.{path}.nsg13_lv_{kind}[{quantity}]"


def op_deck(supply, common_mode):
    """The threshold deck's circuit at trim code 32, at zero input and at +-PROBE."""
    netlist = threshold.deck([]).split(".control")[0]
    lines = [netlist, ".control", "set num_threads=1"]
    lines += [f"alter vtrim{bit} dc = {supply if (MIDDLE >> bit) & 1 else 0:g}" for bit in range(6)]
    for difference in (0.0, PROBE, -PROBE):
        plus, minus = common_mode + difference / 2, common_mode - difference / 2
        lines += [f"alter vsource_p pwl = [ 0 {plus:.9g} 1e-6 {plus:.9g} ]",
                  f"alter vsource_n pwl = [ 0 {minus:.9g} 1e-6 {minus:.9g} ]",
                  "op",
                  "print v(xcomparator.outp) v(xcomparator.outn)"]
        if difference == 0.0:
            lines += [f"print {probe_name(key, quantity)}" for key in DEVICES for quantity in QUANTITIES]
        lines.append("destroy all")
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def one(log, name):
    found = spice.values(log, name)
    if len(found) != 1:
        raise FitError(f"{name} printed {len(found)} times, not once")
    return found[0]


def unit_group(value, area, bit):
    # The probe reads one segment of the group, and the group holds 2**bit units in segments of that size.
    # Pelgrom's law gives the group the same sigma as one device of the whole area.
    scale = 2 ** bit / PROBED_SEGMENTS[bit][1]
    return Group(scale * value(f"unit{bit}", "gm"), scale * value(f"unit{bit}", "ids"), scale * area(f"unit{bit}"))


def read_point(log, corner_name):
    outp, outn = spice.values(log, "v(xcomparator.outp)"), spice.values(log, "v(xcomparator.outn)")
    if len(outp) != 3 or len(outn) != 3:
        raise FitError(f"{len(outp)} and {len(outn)} output voltages printed, not 3 each")
    gain = ((outp[1] - outn[1]) - (outp[2] - outn[2])) / (2 * PROBE)
    if not gain > 0:
        raise FitError(f"preamplifier gain of {gain}")

    def value(key, quantity):
        number = abs(one(log, probe_name(key, quantity)))
        if not (math.isfinite(number) and number > 0):
            raise FitError(f"{probe_name(key, quantity)} = {number}")
        return number

    def area(key):
        return value(key, "w") * value(key, "l") * 1e12

    def mean(keys, quantity):
        return sum(value(key, quantity) for key in keys) / len(keys)

    return Point(corner=corner_name,
                 gm_pair=mean(("pair_p", "pair_n"), "gm"), current_pair=mean(("pair_p", "pair_n"), "ids"),
                 gm_load=mean(("load_p", "load_n"), "gm"), current_load=mean(("load_p", "load_n"), "ids"),
                 area_pair=area("pair_p"), area_load=area("load_p"),
                 groups=tuple(unit_group(value, area, bit) for bit in range(5, -1, -1)),
                 area_latch_pair=area("latch_pair"), area_cross_p=area("cross_p"), area_cross_n=area("cross_n"),
                 gain=gain, common_mode=(outp[0] + outn[0]) / 2, outputs=(outp[0], outn[0]))


def operating_point(corner_name, out, cells=mismatch_fit.ROOT / "cells"):
    entry = mismatch_fit.corner(corner_name)
    mismatch_fit.prepare(Path(out) / f"op_{corner_name}", corner_name, 1, False, mismatch_fit.cell_netlist(cells))
    log = spice.run(op_deck(entry["vdd"], entry["params"]["vcm"]), "operating_point")
    return read_point(log, corner_name)


# REPORT

def table(rows):
    lines = [f"{'corner':8} {'coefficients':12} {'pair':>6} {'loads':>6} {'trim':>6} {'latch':>6} "
             f"{'at latch':>8} {'total':>6}"]
    for corner_name, source, prediction in rows:
        lines.append(f"{corner_name:8} {source:12} {prediction.pair:6.3f} {prediction.loads:6.3f} "
                     f"{prediction.trim:6.3f} {prediction.latch:6.3f} {prediction.latch_input:8.3f} "
                     f"{prediction.total:6.3f}")
    return lines


def point_lines(points):
    lines = [f"{'corner':8} {'gm pair uS':>10} {'gm load uS':>10} {'gain':>6} {'unit nA':>7} {'latch cm V':>10}"]
    for point in points:
        unit = sum(group.current for group in point.groups) / 63
        lines.append(f"{point.corner:8} {1e6 * point.gm_pair:10.3f} {1e6 * point.gm_load:10.3f} "
                     f"{point.gain:6.3f} {1e9 * unit:7.3f} {point.common_mode:10.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.offset_prediction")
    parser.add_argument("--out", default=str(mismatch_fit.ROOT / "build" / "mismatch_fit"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--cells", default=str(mismatch_fit.ROOT / "cells"), help="folder of the cells")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        fitted = mismatch_fit.read_coefficients(out / "coefficients.txt")
        kit = kit_coefficients()
        points = [operating_point(name, out, arguments.cells) for name in arguments.corners.split(",")]
    except (FitError, spice.SimulationError, threshold.MeasurementError, OSError, KeyError) as error:
        print(f"offset_prediction: {error}", file=sys.stderr)
        return 1

    rows = []
    for point in points:
        rows += [(point.corner, "kit", predict(point, kit)), (point.corner, "fitted", predict(point, fitted))]
    lines = [*point_lines(points), "", "offset sigma before trim in mV at the comparator input", *table(rows), ""]
    lines += [f"predicted_sigma_{source}_{corner_name}_mv = {prediction.total:.4f}"
              for corner_name, source, prediction in rows]
    text = "\n".join(lines) + "\n"
    (out / "prediction.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
