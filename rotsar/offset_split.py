import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rotsar import mismatch_fit, offset_bench, offset_prediction, spice, threshold
from rotsar.calibration_bench import kit_transistors, subcircuits
from rotsar.mismatch_fit import FitError

ROOT = mismatch_fit.ROOT
VARIANTS = ("full", "latch", "outside", "latch_ideal", "latch_rc")
DRAWN = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
IDEAL_OHMS = 1.0
PRINTED = re.compile(r"^\s*@n\.(\S+)\.n(sg13_lv_[np]mos)\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)
SHIFT = 5e-3        # V of threshold raise in the sensitivity runs
FINE_STEPS = 14     # 2 uV of resolution over +-16 mV
FINE_SPAN = 0.016
PAIRS = {
    "input pair": ("xcomparator.xpreamp.xin_p", "xcomparator.xpreamp.xin_n"),
    "loads": ("xcomparator.xpreamp.xload_p", "xcomparator.xpreamp.xload_n"),
    "latch pair": ("xcomparator.xlatch.xin_p", "xcomparator.xlatch.xin_n"),
    "cross p": ("xcomparator.xlatch.xcross_pp", "xcomparator.xlatch.xcross_pn"),
    "cross n": ("xcomparator.xlatch.xcross_np", "xcomparator.xlatch.xcross_nn"),
}
REGRESSORS = {"full": list(PAIRS), "latch": ["latch pair", "cross p", "cross n"], "outside": ["input pair", "loads"]}


# SCRATCH CELLS

def instance(line):
    """Name, nodes, model and parameters of an instance line, or None for any other line."""
    words = line.split(";")[0].split()
    if not words or not words[0].lower().startswith("x"):
        return None
    models = [index for index, word in enumerate(words) if "=" not in word]
    model = models[-1]
    return words[0], words[1:model], words[model], words[model + 1:]


def rewrite(text, change):
    """Cell text with every instance line passed through change(name, nodes, model, parameters)."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            raise FitError("continuation lines are not handled in a scratch cell")
        parts = instance(line)
        lines += [line] if parts is None else change(*parts)
    return "\n".join(lines) + "\n"


def quiet(text):
    """Mismatch off in every kit device of a cell.

    A device with mm_ok=0 draws no random numbers, which would shift every later draw. A copy with
    mismatch, every node on avss, follows it and takes its draws, so the other cells keep their sample.
    """
    def change(name, nodes, model, parameters):
        if model.lower() not in DRAWN:
            return [" ".join([name, *nodes, model, *parameters])]
        return [" ".join([name, *nodes, model, *parameters, "mm_ok=0"]),
                " ".join([f"{name}_draw", *(["avss"] * len(nodes)), model, *parameters])]
    return rewrite(text, change)


def detach(text, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """Every kit MOS of a cell with all its nodes on avss, so it only takes its draws."""
    def change(name, nodes, model, parameters):
        if model.lower() in models:
            nodes = ["avss"] * len(nodes)
        return [" ".join([name, *nodes, model, *parameters])]
    return rewrite(text, change)


def ground_hanging(text):
    """Every other instance with a node that no port and no other instance reaches, moved to avss."""
    ports, uses = set(), {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            ports.update(words[2:])
        parts = instance(line)
        if parts is not None:
            for node in set(parts[1]):
                uses[node] = uses.get(node, 0) + 1

    def change(name, nodes, model, parameters):
        if any(uses[node] == 1 and node not in ports and node != "avss" for node in nodes):
            nodes = ["avss"] * len(nodes)
        return [" ".join([name, *nodes, model, *parameters])]
    return rewrite(text, change)


def thevenin(text, outputs, gain, ohms):
    """The preamplifier as its DC Thevenin equivalent: the operating-point outputs plus the gain
    times the input, behind ohms. The MOS only take their draws, and the load capacitors stay."""
    # The delay capacitor of the equaliser is left alone on its node once the MOS are detached, and
    # that floating node stops the operating point, so it is moved to avss with its draws.
    body = ground_hanging(detach(text))
    half = gain / 2
    sources = [f"Bthevenin_p thevenin_p avss v = {outputs[0]:.9g} + {half:.9g} * (v(vip) - v(vin))",
               f"Rthevenin_p thevenin_p outp {ohms:.9g}",
               f"Bthevenin_n thevenin_n avss v = {outputs[1]:.9g} - {half:.9g} * (v(vip) - v(vin))",
               f"Rthevenin_n thevenin_n outn {ohms:.9g}"]
    head, end, tail = body.rpartition(".ends")
    if not end:
        raise FitError("no .ends in the preamplifier")
    return head + "\n".join(sources) + "\n" + end + tail


def variant_netlist(variant, point, folder=ROOT / "cells"):
    cells = {cell: (Path(folder) / f"{cell}.spice").read_text() for cell in mismatch_fit.CELLS}
    if variant == "latch":
        for cell in ("rotsar_preamp", "rotsar_trimdac", "rotsar_bias"):
            cells[cell] = quiet(cells[cell])
    elif variant == "outside":
        cells["rotsar_latch"] = quiet(cells["rotsar_latch"])
    elif variant in ("latch_ideal", "latch_rc"):
        ohms = IDEAL_OHMS if variant == "latch_ideal" else point.gain / point.gm_pair
        cells["rotsar_preamp"] = thevenin(cells["rotsar_preamp"], point.outputs, point.gain, ohms)
        cells["rotsar_trimdac"] = detach(cells["rotsar_trimdac"])
        cells["rotsar_bias"] = quiet(cells["rotsar_bias"])
    elif variant != "full":
        raise FitError(f"no variant {variant}")
    # This analysis is of the schematic, so the comparator's top cell comes from cells/ with its blocks.
    return "\n".join([*(cells[cell] for cell in mismatch_fit.CELLS),
                      (Path(folder) / "rotsar_comparator.spice").read_text()])


# DRAWS

def kit_devices(netlist):
    cells = subcircuits(netlist)
    return [*kit_transistors(cells, "xbias", "rotsar_bias"),
            *kit_transistors(cells, "xcomparator", "rotsar_comparator")]


def print_deck(netlist, quantities):
    """The threshold deck's circuit at its operating point, printing quantities of every kit MOS."""
    circuit = threshold.deck([]).split(".control")[0]
    return "\n".join([circuit, ".control", "set num_threads=1", "op",
                      *(f"print @n.{path}.n{model}[{quantity}]"
                        for path, model in kit_devices(netlist) for quantity in quantities),
                      "quit", ".endc"])


def printed(log, quantity):
    found = {path: float(value) for path, _, name, value in PRINTED.findall(log) if name == quantity}
    if not found:
        raise FitError(f"no {quantity} printed")
    return found


def drawn(log):
    return printed(log, "delvto")


def draws(netlist, folder, corner, seed):
    mismatch_fit.prepare(folder, corner, seed, True, netlist)
    return drawn(spice.run(print_deck(netlist, ["delvto"]), "draws"))


def draw_job(job):
    netlist, folder, corner, seed = job
    return seed, draws(netlist, folder, corner, seed)


def check_draws(reference, own, variant):
    """Fails unless every device with mismatch in a variant drew what it draws in the full comparator."""
    compared = 0
    for path, value in own.items():
        if path not in reference or value == 0.0:
            continue
        if not math.isclose(value, reference[path], rel_tol=1e-9, abs_tol=1e-15):
            raise FitError(f"{variant}: {path} drew {value}, {reference[path]} in the full comparator")
        compared += 1
    latch = [path for path in reference if path.startswith("xcomparator.xlatch.")]
    if variant != "outside" and any(own.get(path, 0.0) == 0.0 for path in latch):
        raise FitError(f"{variant}: a latch device has no mismatch")
    if compared == 0:
        raise FitError(f"{variant}: no device with mismatch")
    return compared


def pair_differences(table, pairs):
    """Drawn threshold differences in mV of the named pairs, one row a seed."""
    try:
        return np.array([[1e3 * (row[PAIRS[name][0]] - row[PAIRS[name][1]]) for name in pairs] for row in table])
    except KeyError as error:
        raise FitError(f"no draw of {error}") from error


def regression(offsets, columns):
    """Least squares of offsets on the columns and a constant: coefficients and residual sigma."""
    offsets, columns = np.asarray(offsets, dtype=float), np.asarray(columns, dtype=float)
    if columns.ndim != 2 or len(columns) != len(offsets) or len(offsets) <= columns.shape[1] + 2:
        raise FitError(f"{len(offsets)} offsets are too few for {columns.shape[-1]} pairs")
    matrix = np.column_stack([columns, np.ones(len(offsets))])
    solution, *_ = np.linalg.lstsq(matrix, offsets, rcond=None)
    residual = offsets - matrix @ solution
    return solution[:-1], float(np.sqrt(np.sum(residual ** 2) / (len(offsets) - matrix.shape[1])))


def hand_factors(point):
    """Threshold move at the comparator input per mV of each pair, as the hand prediction takes it,
    and the kit's sigma of each pair's drawn difference in mV."""
    kit = offset_prediction.kit_coefficients()
    referral = offset_prediction.CROSS_REFERRAL / point.gain
    factors = {"input pair": 1.0, "loads": point.gm_load / point.gm_pair, "latch pair": 1 / point.gain,
               "cross p": referral, "cross n": referral}
    areas = {"input pair": ("pmos", point.area_pair), "loads": ("nmos", point.area_load),
             "latch pair": ("pmos", point.area_latch_pair), "cross p": ("pmos", point.area_cross_p),
             "cross n": ("nmos", point.area_cross_n)}
    population = {name: kit[f"avt_{kind}_mv_um"] / math.sqrt(area) for name, (kind, area) in areas.items()}
    return factors, population


def regression_lines(found, table, point):
    factors, population = hand_factors(point)
    lines = [f"{'variant':12} {'pair':11} {'mV/mV':>7} {'hand':>6} {'drawn rms':>9} {'kit sigma':>9}"]
    for variant, offsets in found.items():
        pairs = REGRESSORS["outside" if variant == "outside" else "latch" if variant.startswith("latch") else "full"]
        columns = pair_differences(table, pairs)
        coefficients, residual = regression(offsets, columns)
        estimate = residual ** 2
        for index, name in enumerate(pairs):
            rms = float(np.sqrt(np.mean(columns[:, index] ** 2)))
            lines.append(f"{variant:12} {name:11} {coefficients[index]:7.3f} {factors[name]:6.3f} "
                         f"{rms:9.3f} {population[name]:9.3f}")
            estimate += (coefficients[index] * population[name]) ** 2
        lines.append(f"{variant:12} residual {residual:.3f} mV, sigma with the kit's draws {math.sqrt(estimate):.3f} mV")
    return lines


# THRESHOLDS

def one_threshold(job):
    variant, netlist, folder, corner, seed = job
    mismatch_fit.prepare(folder, corner, seed, True, netlist)
    search = threshold.Search(offset_bench.MIDDLE)
    return variant, seed, threshold.thresholds([search], name="offset", steps=offset_bench.STEPS)[0]


# SENSITIVITY

def shifted(text, path, model, volts):
    marker = "set num_threads=1\n"
    if marker not in text:
        raise FitError("no place for the threshold shift in the deck")
    return text.replace(marker, f"{marker}alter @n.{path}.n{model}[delvto] = {volts:g}\n", 1)


def sensitivity_job(job):
    """Threshold in mV of the comparator without mismatch, one device's threshold raised by SHIFT."""
    name, path, model, netlist, folder, corner = job
    mismatch_fit.prepare(folder, corner, 1, False, netlist)
    search = threshold.Search(offset_bench.MIDDLE)
    text = threshold.deck([search], FINE_STEPS, FINE_SPAN)
    if path is not None:
        text = shifted(text, path, model, SHIFT)
    trials = threshold.trial_lines(spice.run(text, "offset"))
    if len(trials) != FINE_STEPS:
        raise FitError(f"{name}: {len(trials)} trials, not {FINE_STEPS}")
    return name, 1e3 * threshold.threshold_from_trials(trials, search.common_mode)


def contributions(moves, areas, models, coefficients):
    """Offset sigma in mV that each device's threshold mismatch gives at the comparator input."""
    found = {}
    for path, move in moves.items():
        kind = models[path][-4:]
        sigma = coefficients[f"avt_{kind}_mv_um"] / math.sqrt(2) / math.sqrt(areas[path])
        found[path] = move / (1e3 * SHIFT) * sigma
    return found


def sensitivity_lines(moves, areas, models, sources):
    """Report of the largest contributions and the sums by block, for each set of coefficients."""
    found = {source: contributions(moves, areas, models, coefficients) for source, coefficients in sources.items()}
    first = next(iter(found.values()))
    lines = [f"{'device':34} {'area um2':>8} {'mV/mV':>7} " + " ".join(f"{source:>8}" for source in found)]
    for path in sorted(first, key=lambda path: -abs(first[path])):
        if abs(first[path]) < 0.02:
            continue
        lines.append(f"{path:34} {areas[path]:8.3f} {moves[path] / (1e3 * SHIFT):7.3f} "
                     + " ".join(f"{values[path]:8.3f}" for values in found.values()))
    lines.append("")
    for block in ("xpreamp", "xtrim", "xlatch", ""):
        label = block[1:] if block else "total"
        sums = [math.sqrt(sum(value ** 2 for path, value in values.items() if f".{block}." in f".{path}."
                              or not block)) for values in found.values()]
        lines.append(f"{label:34} {'':8} {'':7} " + " ".join(f"{value:8.3f}" for value in sums))
    return lines


def sensitivity(arguments, out):
    netlist = mismatch_fit.cell_netlist(arguments.cells)
    sources = {"kit": offset_prediction.kit_coefficients()}
    if arguments.coefficients:
        sources["fitted"] = mismatch_fit.read_coefficients(arguments.coefficients)

    mismatch_fit.prepare(out / "sizes", arguments.corner, 1, False, netlist)
    log = spice.run(print_deck(netlist, ["w", "l"]), "sizes")
    widths, lengths = printed(log, "w"), printed(log, "l")
    devices = [(path, model) for path, model in kit_devices(netlist) if path.startswith("xcomparator.")]
    areas = {path: 1e12 * widths[path] * lengths[path] for path, _ in devices}

    jobs = [("nominal", None, None, netlist, out / "nominal", arguments.corner)]
    jobs += [(path, path, model, netlist, out / path.replace(".", "_"), arguments.corner) for path, model in devices]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        found = dict(pool.map(sensitivity_job, jobs))
    nominal = found.pop("nominal")
    moves = {path: value - nominal for path, value in found.items()}
    lines = [f"nominal threshold {nominal:.4f} mV, each device's threshold raised by {1e3 * SHIFT:g} mV",
             "offset sigma in mV at the comparator input, devices above 0.02 mV", "",
             *sensitivity_lines(moves, areas, dict(devices), sources)]
    return "\n".join(lines) + "\n"


# STATISTICS

def chi_square_quantile(probability, freedom):
    """Wilson and Hilferty's approximation, within 0.1% here."""
    # Inverse normal by bisection on erf, which is plenty for two calls.
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < probability:
            low = middle
        else:
            high = middle
    normal = (low + high) / 2
    scale = 2 / (9 * freedom)
    return freedom * (1 - scale + normal * math.sqrt(scale)) ** 3


def sigma_interval(values, confidence=0.95):
    """Sample sigma of values with its two-sided interval."""
    values = np.asarray(values, dtype=float)
    if len(values) < 3 or not np.all(np.isfinite(values)):
        raise FitError(f"{len(values)} values, or one not finite")
    sigma = float(np.std(values, ddof=1))
    freedom = len(values) - 1
    tail = (1 - confidence) / 2
    return (sigma, sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def slope(reference, other):
    """Least-squares slope of other against reference, both about their means, and the correlation."""
    reference, other = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if len(reference) != len(other) or len(reference) < 3:
        raise FitError("paired values of unequal or too short length")
    x, y = reference - reference.mean(), other - other.mean()
    if not np.any(x):
        raise FitError("reference values do not vary")
    return float(np.dot(x, y) / np.dot(x, x)), float(np.corrcoef(x, y)[0, 1])


def summary(found, seeds, point, table=None):
    """Report lines from the thresholds in mV by variant, each a list in the order of seeds."""
    lines = [f"{'variant':12} {'samples':>7} {'mean mV':>8} {'sigma mV':>8} {'95% interval':>14} {'at latch':>8}"]
    for variant, values in found.items():
        sigma, low, high = sigma_interval(values)
        latch = f"{sigma * point.gain:8.3f}" if variant.startswith("latch") else f"{'':8}"
        lines.append(f"{variant:12} {len(values):7} {np.mean(values):8.3f} {sigma:8.3f} "
                     f"{low:6.3f} to {high:5.3f} {latch}")
    lines.append("")
    pairs = [("latch", "latch_rc"), ("latch_ideal", "latch_rc"), ("latch_ideal", "latch"), ("latch", "full"),
             ("outside", "full")]
    for reference, other in pairs:
        if reference in found and other in found:
            gradient, correlation = slope(found[reference], found[other])
            lines.append(f"{other} against {reference}: slope {gradient:.3f}, correlation {correlation:.3f}")
    if all(name in found for name in ("full", "latch", "outside")):
        rest = np.asarray(found["full"]) - np.asarray(found["latch"]) - np.asarray(found["outside"])
        lines.append(f"full minus latch minus outside: mean {rest.mean():.3f} mV, sigma {rest.std(ddof=1):.3f} mV")
        lines.append(f"latch and outside correlation {np.corrcoef(found['latch'], found['outside'])[0, 1]:.3f}")
    if table is not None:
        lines += ["", *regression_lines(found, table, point)]
    lines += ["", "seed " + " ".join(f"{variant:>11}" for variant in found)]
    for index, seed in enumerate(seeds):
        lines.append(f"{seed:4} " + " ".join(f"{values[index]:11.4f}" for values in found.values()))
    return "\n".join(lines) + "\n"


def split(arguments, out):
    variants = arguments.variants.split(",")
    seeds = list(range(arguments.first_seed, arguments.first_seed + arguments.samples))
    point = offset_prediction.operating_point(arguments.corner, out, arguments.cells)
    netlists = {variant: variant_netlist(variant, point, arguments.cells) for variant in ["full", *variants]}

    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = [(netlists["full"], out / "draws" / f"seed_{seed}", arguments.corner, seed) for seed in seeds]
        table = dict(pool.map(draw_job, jobs))
        for variant in variants:
            own = draws(netlists[variant], out / f"draws_{variant}", arguments.corner, seeds[0])
            check_draws(table[seeds[0]], own, variant)

        jobs = [(variant, netlists[variant], out / variant / f"seed_{seed}", arguments.corner, seed)
                for variant in variants for seed in seeds]
        found = {variant: [None] * len(seeds) for variant in variants}
        for variant, seed, value in pool.map(one_threshold, jobs):
            found[variant][seeds.index(seed)] = value
    return summary(found, seeds, point, [table[seed] for seed in seeds])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.offset_split")
    parser.add_argument("--out", default=str(ROOT / "build" / "offset_split"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cells")
    parser.add_argument("--sensitivity", action="store_true",
                        help="threshold move for each device's threshold instead of the sampled variants")
    parser.add_argument("--coefficients", help="fitted coefficients beside the kit's in the sensitivity report")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        if arguments.sensitivity:
            name, text = "sensitivity.txt", sensitivity(arguments, out)
        else:
            name, text = "split.txt", split(arguments, out)
    except (FitError, spice.SimulationError, threshold.MeasurementError, OSError, KeyError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1
    (out / name).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
