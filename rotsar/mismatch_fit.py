import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rotsar import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mismatch_fit.sp"
LIMITS = ROOT / "signoff" / "rotsar.limits.toml"
CONFIG = ROOT / "signoff" / "rotsar.toml"
CELLS = ("rotsar_preamp", "rotsar_trimdac", "rotsar_latch", "rotsar_bias")  # signoff's order for the comparator benches
KINDS = ("pmos", "nmos")
POINTS = ("vt", "low", "high")
PAIRS = 200
MINIMUM_PAIRS = 20
COEFFICIENTS = ("avt_pmos_mv_um", "avt_nmos_mv_um", "abeta_pmos_pct_um", "abeta_nmos_pct_um")

# Drain current per square (W/L) at each point. vt is the constant-current threshold criterion, and
# low and high lie in strong inversion, where beta comes from the square law between them.
CURRENTS = {"nmos": {"vt": 100e-9, "low": 10e-6, "high": 30e-6},
            "pmos": {"vt": 100e-9, "low": 3e-6, "high": 10e-6}}

POINT = re.compile(r"^point (\w+)\s*$")
NODE = re.compile(rf"^d_([a-z][a-z_]*?)_(\d+)([ab])\s*=\s*({spice.NUMBER})\s*$")


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Size:
    name: str
    kind: str
    width: float    # um, all fingers
    length: float   # um
    fingers: int
    junctions: str  # as in the cells

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    @property
    def area(self):
        return self.width * self.length

    @property
    def squares(self):
        return self.width / self.length

    def current(self, point):
        return CURRENTS[self.kind][point] * self.squares


SIZES = (
    Size("input_pair", "pmos", 16, 2, 8, "as=2.7p ad=2.7p ps=20.7u pd=20.7u"),
    Size("load", "nmos", 2, 8, 1, "as=0.6p ad=0.6p ps=4.6u pd=4.6u"),
    Size("trim_unit", "pmos", 0.4, 4, 1, "as=0.12p ad=0.12p ps=1.4u pd=1.4u"),
    Size("latch_pair", "pmos", 8, 0.5, 4, "as=1.5p ad=1.5p ps=11u pd=11u"),
    Size("cross_p", "pmos", 2, 0.3, 1, "as=0.6p ad=0.6p ps=4.6u pd=4.6u"),
    Size("cross_n", "nmos", 2, 0.5, 1, "as=0.6p ad=0.6p ps=4.6u pd=4.6u"),
    Size("tail", "pmos", 21.6, 1, 54, "as=4.224p ad=4.224p ps=21.92u pd=21.92u"),
    Size("bias_diode", "pmos", 13.2, 4, 33, "as=2.04p ad=2.04p ps=23.8u pd=23.8u"),
)
BY_NAME = {size.name: size for size in SIZES}


@dataclass(frozen=True)
class SizeResult:
    size: Size
    pairs: int
    sigma_vt: float    # mV, of the pair difference
    sigma_beta: float  # %, of the pair difference


@dataclass(frozen=True)
class Fit:
    kind: str
    pairs: int
    avt: float          # mV um
    avt_error: float
    abeta: float        # % um
    abeta_error: float


# RUN FOLDER

def corner(name):
    for entry in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if entry["name"] == name:
            return entry
    raise FitError(f"no corner {name} in {LIMITS}")


def models_folder():
    return Path(spice.environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(corner_name, seed, mismatch):
    """Model header of one run, in the form signoff writes for its own runs.

    A sampled row differs from a plain one only in the _mismatch sections of the MOS, resistor,
    capacitor and HBT libraries and in its seed.
    """
    entry = corner(corner_name)
    process = entry["process"]
    if process not in ("tt", "ss", "ff"):
        raise FitError(f"no diode section for process {process}")
    tail = "_mismatch" if mismatch else ""
    models = models_folder() / "models"
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    lines = [f"* {corner_name} seed {seed}" + (" with mismatch" if mismatch else ""),
             f".lib {models / 'cornerMOSlv.lib'} mos_{process}{tail}",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}{tail}",
             *(f".lib {models / ('corner' + kind.upper() + '.lib')} {kind}_{entry.get(kind, 'typ')}{tail}"
               for kind in ("res", "cap", "hbt")),
             f".lib {models / 'cornerDIO.lib'} dio_{process}",
             f".include {models / 'sg13g2_bondpad.lib'}",
             f".option seed={seed} {options}",
             f".temp {entry['temp']:g}",
             f".param vdd={entry['vdd']:g}",
             *(f".param {name}={value:g}" for name, value in entry.get("params", {}).items())]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((models_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise FitError(f"no compiled models in {models_folder() / 'osdi'}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {path}" for path in osdi),
                      f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


def cell_netlist(folder=ROOT / "cells", cells=CELLS):
    """The comparator's schematic with its blocks and the bias, for the analyses of the schematic."""
    return "\n".join((Path(folder) / f"{cell}.spice").read_text() for cell in (*cells, "rotsar_comparator"))


def prepare(folder, corner_name, seed, mismatch, netlist):
    """Run folder with header, cells and .spiceinit; sets the variables that spice.run reads."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner_name, seed, mismatch))
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(spiceinit())

    # spice.run and the threshold search take the folder, header and netlist from the variables
    # that signoff sets for a command bench.
    entry = corner(corner_name)
    os.environ.update({"SIGNOFF_DIR": str(folder),
                       "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_CORNER": corner_name,
                       "SIGNOFF_VDD": f"{entry['vdd']:g}",
                       "SIGNOFF_SEED": str(seed)})
    return folder


# LOG

def read_log(text):
    """Gate voltages of every device by point, keyed by (size name, pair index, side)."""
    points, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        marker = POINT.match(line.strip())
        if marker:
            if marker.group(1) in points:
                raise FitError(f"line {number}: point {marker.group(1)} printed twice")
            current = points[marker.group(1)] = {}
            continue
        if current is None or not line.strip().lower().startswith("d_"):
            continue
        match = NODE.match(line.strip().lower())
        if not match:
            raise FitError(f"line {number}: garbled node line {line.strip()!r}")
        value = float(match.group(4))
        if not math.isfinite(value):
            raise FitError(f"line {number}: {value} V")
        current[(match.group(1), int(match.group(2)), match.group(3))] = value
    for point in POINTS:
        if not points.get(point):
            raise FitError(f"no voltages printed at point {point}")
    return points


def gate_voltages(points, size, index, side):
    key = (size.name, index, side)
    sign = -1 if size.kind == "pmos" else 1
    try:
        values = [sign * points[point][key] for point in POINTS]
    except KeyError as error:
        raise FitError(f"{size.name} pair {index} side {side} is missing at a point") from error
    if not 0 < values[0] < values[1] < values[2]:
        raise FitError(f"{size.name} pair {index} side {side}: gate voltages {values} do not rise with current")
    return values


def device(points, size, index, side):
    """Threshold in V (constant current) and beta in A/V2 (square law between low and high)."""
    vt, low, high = gate_voltages(points, size, index, side)
    slope = (math.sqrt(size.current("high")) - math.sqrt(size.current("low"))) / (high - low)
    return vt, 2 * slope ** 2


def pair_differences(points, sizes=SIZES):
    """Threshold differences in mV and relative beta differences in % of every pair, by size name."""
    names = {size.name for size in sizes}
    keys = set().union(*(set(values) for values in points.values()))
    unknown = {name for name, _, _ in keys} - names
    if unknown:
        raise FitError(f"devices of unknown sizes {sorted(unknown)}")
    found = {}
    for size in sizes:
        indices = sorted({index for name, index, _ in keys if name == size.name})
        if len(indices) < MINIMUM_PAIRS:
            raise FitError(f"{size.name}: {len(indices)} pairs, at least {MINIMUM_PAIRS} needed")
        vt, beta = [], []
        for index in indices:
            vt_a, beta_a = device(points, size, index, "a")
            vt_b, beta_b = device(points, size, index, "b")
            vt.append(1e3 * (vt_a - vt_b))
            beta.append(200 * (beta_a - beta_b) / (beta_a + beta_b))
        found[size.name] = (np.array(vt), np.array(beta))
    return found


# FIT

def size_results(differences, sizes=SIZES):
    # The spread is taken about zero, because which device of a pair is a is arbitrary.
    results = []
    for size in sizes:
        vt, beta = differences[size.name]
        result = SizeResult(size, len(vt), float(np.sqrt(np.mean(vt ** 2))), float(np.sqrt(np.mean(beta ** 2))))
        if not (result.sigma_vt > 0 and result.sigma_beta > 0):
            raise FitError(f"{size.name}: the pairs do not differ, so mismatch is off in the run")
        results.append(result)
    return results


def fit(results, kind):
    """A_vt and A_beta of one device type from sigma = A / sqrt(W L), without a constant term.

    Least squares of sigma against 1/sqrt(W L), each size weighted by the inverse variance of its
    sigma under the fit (A^2 / (W L) / (2 pairs)). That reduces to the pair-weighted mean of
    sigma sqrt(W L) over the sizes.
    """
    chosen = [result for result in results if result.size.kind == kind]
    if not chosen:
        raise FitError(f"no {kind} sizes")
    pairs = sum(result.pairs for result in chosen)
    avt = sum(result.pairs * result.sigma_vt * math.sqrt(result.size.area) for result in chosen) / pairs
    abeta = sum(result.pairs * result.sigma_beta * math.sqrt(result.size.area) for result in chosen) / pairs
    error = 1 / math.sqrt(2 * pairs)
    return Fit(kind, pairs, avt, avt * error, abeta, abeta * error)


def report(results, fits):
    by_kind = {item.kind: item for item in fits}
    lines = [f"{'size':12} {'model':13} {'W/L um':>10} {'pairs':>5} {'sVt mV':>7} {'fit':>7} {'own A':>7}"
             f" {'sB %':>7} {'fit':>7} {'own A':>7}"]
    for result in results:
        size, root = result.size, math.sqrt(result.size.area)
        fitted = by_kind[size.kind]
        lines.append(f"{size.name:12} {size.model:13} {size.width:>5g}/{size.length:<4g} {result.pairs:>5}"
                     f" {result.sigma_vt:7.3f} {fitted.avt / root:7.3f} {result.sigma_vt * root:7.3f}"
                     f" {result.sigma_beta:7.3f} {fitted.abeta / root:7.3f} {result.sigma_beta * root:7.3f}")
    lines.append("")
    for item in fits:
        lines.append(f"avt_{item.kind}_mv_um = {item.avt:.4f}")
        lines.append(f"abeta_{item.kind}_pct_um = {item.abeta:.4f}")
    for item in fits:
        lines.append(f"{item.kind}: {item.pairs} pairs, standard error {item.avt_error:.3f} mV um "
                     f"and {item.abeta_error:.4f} % um")
    return "\n".join(lines) + "\n"


def fit_log(text):
    results = size_results(pair_differences(read_log(text)))
    return results, [fit(results, kind) for kind in KINDS]


def read_coefficients(path):
    """The four fitted coefficients written by a run, by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    text = path.read_text()
    found = {}
    for name in COEFFICIENTS:
        values = spice.values(text, name)
        if len(values) != 1:
            raise FitError(f"{path}: {name} printed {len(values)} times, not once")
        if not (math.isfinite(values[0]) and values[0] > 0):
            raise FitError(f"{path}: {name} = {values[0]}")
        found[name] = values[0]
    return found


# COMMANDS

def run(out, seed):
    if not DECK.is_file():
        raise FitError(f"{DECK} is missing; run benches/mismatch_fit_deck.py")
    prepare(Path(out) / "deck", "tt", seed, True, cell_netlist())
    body = DECK.read_text().split("\n", 1)[1]
    return spice.run(body, "mismatch_fit")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.mismatch_fit")
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch_fit"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--log", help="fit this ngspice log instead of running the deck")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        if arguments.log:
            path = Path(arguments.log)
            if not path.is_file():
                raise FitError(f"{path} is missing")
            log = path.read_text()
        else:
            log = run(out, arguments.seed)
        results, fits = fit_log(log)
    except (FitError, spice.SimulationError, OSError, KeyError) as error:
        print(f"mismatch_fit: {error}", file=sys.stderr)
        return 1
    text = report(results, fits)
    out.mkdir(parents=True, exist_ok=True)
    (out / "coefficients.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
