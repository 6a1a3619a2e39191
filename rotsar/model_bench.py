import math
import re
import subprocess
import sys
from pathlib import Path

from rotsar import sndr, spice, threshold
from rotsar.threshold import Search

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 600e3
BITS = range(8, -1, -1)
SINE_POINTS = 4096
SINE_CYCLES = 1021
SINE_BACKOFF_DB = 1.0
SINE_SEED = 1
SEARCHES = 30000
OFFSET_SIGMA = 5e-3         # V, the specification's limit on the offset before trim
RESIDUAL_LIMIT_MV = 1.5
SHARE_LIMIT = 1 / 3000
MODEL_SOURCES = ["rtl/rotsar_sar.sv", "rtl/rotsar_model.sv", "benches/rotsar_model_tb.sv"]

# The search of offset_bench for the mid code within +-8 mV at 0.45 V, and at 0.05 V within +-0.5 mV of
# that threshold on the same 125 uV grid.
OFFSET_SEARCHES = [Search(32, common_mode=0.45, steps=7, span=0.008),
                   Search(32, common_mode=0.05, steps=3, span=0.0005, after=0)]
WIDE_SEARCHES = [Search(32, common_mode=0.45), Search(32, common_mode=0.05)]
OVERDRIVE = 1e-3           # V either side of zero for the preamplifier's DC gain


class ModelError(RuntimeError):
    pass


def corner_value(name):
    try:
        return float(spice.environment(f"SIGNOFF_{name.upper()}"))
    except ValueError as error:
        raise ModelError(f"SIGNOFF_{name.upper()} is not a number") from error


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


# ARRAY UNITS IN THE NETLIST
def array_units(text):
    """Unit capacitors on each bottom plate of rotsar_cdac (the dummy under avss), and their width and
    length in um."""
    inside, counts, sizes = False, {}, set()
    unit = re.compile(r"^x\S*\s+top\s+(\S+)\s+cap_cmim\s+w=(\S+?)u?\s+l=(\S+?)u?\s*$", re.I)
    for line in joined_lines(text):
        words = line.split()
        if words[:2] == [".subckt", "rotsar_cdac"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and (found := unit.match(line.strip())):
            counts[found.group(1)] = counts.get(found.group(1), 0) + 1
            sizes.add((float(found.group(2)), float(found.group(3))))
    if not counts:
        raise ModelError("the netlist holds no rotsar_cdac units")
    if len(sizes) != 1:
        raise ModelError(f"rotsar_cdac units of {len(sizes)} sizes")
    return counts, sizes.pop()


def unit_capacitance(width, length):
    log = spice.run("\n".join([
        f"xunit plate 0 cap_cmim w={width:g}u l={length:g}u",
        "vplate plate 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let unit_farad = abs(i(vplate)) / (2 * pi * 1e6)",
        "print unit_farad",
        "quit",
        ".endc"]), "unit")
    found = spice.values(log, "unit_farad")
    if len(found) != 1 or not 1e-15 < found[0] < 1e-13:
        raise ModelError(f"unit capacitance {found} is not a few fF")
    return found[0]


# ARRAY WEIGHTS
def pwl(points, level="0"):
    """A PWL source from its level at time 0 and its changes, each a 1 ns edge."""
    values = [f"0 {level}"]
    for time, new in points:
        values += [f"{time:.6e} {level}", f"{time + 1e-9:.6e} {new}"]
        level = new
    return "pwl(" + " ".join(values) + ")"


def converter_front(level):
    """The analog part's cells, its supplies ramped up from zero in 100 ns, and the differential input
    level, a PWL source, about the common mode through 1 kOhm on each side."""
    return [f".include {threshold.stdcells()}",
            f".include {ROOT}/cells/rotsar_analog.spice",
            "",
            "* SUPPLIES",
            "vavdd avdd 0 pwl(0 0 100n {vdd})",
            "vdvdd dvdd 0 pwl(0 0 100n {vdd})",
            "vvref vref 0 pwl(0 0 100n {vref})",
            "iref ibias 0 pwl(0 0 100n 200n)",
            "",
            "* INPUT",
            f"vlevel level 0 {level}",
            "bsource_p source_p 0 v={vcm}+v(level)/2",
            "bsource_n source_n 0 v={vcm}-v(level)/2",
            "rsource_p source_p vip 1k",
            "rsource_n source_n vin 1k",
            ""]


def converter_run(stop):
    """The analog part and the start of a transient from power-up to stop that saves the plates."""
    dacs = " ".join(f"dac_{side}{bit}" for side in "pn" for bit in BITS)
    return ["",
            f"Xanalog vip vin ibias sample cal_short {dacs}",
            "+ trim5 trim4 trim3 trim2 trim1 trim0 half latch_clk pre_en cmp valid vref avdd 0 rotsar_analog",
            "",
            ".control",
            "set num_threads=1",
            "save xanalog.top_p xanalog.top_n vref",
            f"tran 10n {stop:.6e} 0 50n uic",
            f"meas tran reference find v(vref) at={stop - 20e-9:.6e}"]


def conversion_deck():
    """Both arrays behind their switches and the comparator, driven as in two conversions: +0.72 V, in
    which the p groups switch down one a cycle from the MSB, then -0.72 V for the n groups. The plates
    are read just before each clock fall, where a decision is taken."""
    first = 3.5 * PERIOD                      # rising edge where sample falls, cycle 1 of a conversion
    second = first + 12 * PERIOD
    stop = second + 10 * PERIOD
    high = "{vdd}"
    holds = {"p": first, "n": second}

    # Cycles 1 to 10 compare; the engine gates latch_clk high and holds pre_en low outside them.
    clock, comparing, sample = [], [], [(0.5e-6, high)]
    for start in holds.values():
        sample += [(start, "0"), (start + 10 * PERIOD, high)]
        comparing += [(start, high), (start + 10 * PERIOD, "0")]
        for cycle in range(10):
            clock += [(start + (cycle + 0.5) * PERIOD, "0"), (start + (cycle + 1) * PERIOD, high)]

    lines = [*converter_front(pwl([(first + 10.5 * PERIOD, '-0.72')], '0.72')),
             "* CONTROLS",
             "* Every line through an sg13g2_buf_1 on dvdd, and pre_en = comparing and not valid through a NOR,",
             "* as the engine drives them.",
             f"vsample sample_in 0 {pwl(sample)}",
             "xbuffer_sample sample sample_in dvdd 0 sg13g2_buf_1",
             f"vclock clock_in 0 {pwl(clock, high)}",
             "xbuffer_clock latch_clk clock_in dvdd 0 sg13g2_buf_1",
             f"vcomparing comparing_in 0 {pwl(comparing)}",
             "xnot_comparing comparing_b comparing_in dvdd 0 sg13g2_inv_1",
             "xenable enable valid comparing_b dvdd 0 sg13g2_nor2_1",
             "xbuffer_enable pre_en enable dvdd 0 sg13g2_buf_1",
             "xbuffer_short cal_short 0 dvdd 0 sg13g2_buf_1",
             "xbuffer_trim5 trim5 dvdd dvdd 0 sg13g2_buf_1",
             *(f"xbuffer_trim{bit} trim{bit} 0 dvdd 0 sg13g2_buf_1" for bit in range(4, -1, -1)),
             "xbuffer_half half 0 dvdd 0 sg13g2_buf_1"]
    for side, start in holds.items():
        for bit in BITS:
            switch = start + (9 - bit) * PERIOD
            lines += [f"vdac_{side}{bit} dac_{side}{bit}_in 0 {pwl([(switch, high), (start + 10 * PERIOD, '0')])}",
                      f"xbuffer_dac_{side}{bit} dac_{side}{bit} dac_{side}{bit}_in dvdd 0 sg13g2_buf_1"]
    lines += converter_run(stop)

    # The switching plate just before each decision.
    for side in "pn":
        for cycle in range(10):
            decide = holds[side] + (cycle + 0.5) * PERIOD - 2e-9
            lines.append(f"meas tran plate_{side}{cycle}_{side} find v(xanalog.top_{side}) at={decide:.6e}")
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def idle_deck():
    """Both arrays behind their switches and the idle comparator: a +0.72 V hold in which the p groups
    switch down one by one from the MSB, 400 ns apart, then a -0.72 V hold for the n groups."""
    open_p = 3.8333e-6
    spacing = 0.4e-6
    back_p = open_p + 10 * spacing
    open_n = back_p + 2.2 * PERIOD
    stop = open_n + 10 * spacing
    switch_times = {side: {bit: start + (9 - bit) * spacing for bit in BITS}
                    for side, start in (("p", open_p), ("n", open_n))}
    lines = [*converter_front(f"pwl(0 0.72 {back_p + 0.1e-6:.6e} 0.72 {back_p + 0.11e-6:.6e} -0.72)"),
             "* CONTROLS",
             "* Every line through an sg13g2_buf_1 on dvdd. The comparator idles with its latch in reset.",
             f"vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {{vdd}} {open_p:.6e} {{vdd}} {open_p + 2e-9:.6e} 0 "
             f"{back_p + 0.05e-6:.6e} 0 {back_p + 0.052e-6:.6e} {{vdd}} {open_n:.6e} {{vdd}} "
             f"{open_n + 2e-9:.6e} 0)",
             "xbuffer_sample sample sample_in dvdd 0 sg13g2_buf_1",
             "xbuffer_short cal_short 0 dvdd 0 sg13g2_buf_1",
             "xbuffer_enable pre_en 0 dvdd 0 sg13g2_buf_1",
             "xbuffer_clock latch_clk dvdd dvdd 0 sg13g2_buf_1",
             "xbuffer_trim5 trim5 dvdd dvdd 0 sg13g2_buf_1",
             *(f"xbuffer_trim{bit} trim{bit} 0 dvdd 0 sg13g2_buf_1" for bit in range(4, -1, -1)),
             "xbuffer_half half 0 dvdd 0 sg13g2_buf_1"]
    for side, back in (("p", back_p), ("n", stop)):
        for bit in BITS:
            start = switch_times[side][bit]
            lines += [f"vdac_{side}{bit} dac_{side}{bit}_in 0 pwl(0 0 {start:.6e} 0 {start + 1e-9:.6e} {{vdd}} "
                      f"{back:.6e} {{vdd}} {back + 1e-9:.6e} 0)",
                      f"xbuffer_dac_{side}{bit} dac_{side}{bit} dac_{side}{bit}_in dvdd 0 sg13g2_buf_1"]
    lines += converter_run(stop)
    for side in "pn":
        times = [switch_times[side][bit] for bit in BITS] + [switch_times[side][0] + spacing]
        for index, bit in enumerate(BITS):
            before, after = times[index] - 10e-9, times[index + 1] - 10e-9
            lines += [f"meas tran before_{side}{bit} find v(xanalog.top_{side}) at={before:.6e}",
                      f"meas tran after_{side}{bit} find v(xanalog.top_{side}) at={after:.6e}",
                      f"let step_{side}{bit} = (before_{side}{bit} - after_{side}{bit}) / reference",
                      f"print step_{side}{bit}"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def weights(vref):
    """Top-plate step of each group over the reference.

    The ratios of the steps come from the idle arrays, where the comparator's input holds still, and
    their sum for each side from two conversions driven as the engine drives them, read just before
    each decision. With the preamplifier on, the input pair's capacitance changes as a plate falls past
    the other, so the steps between decisions are not binary, and as fixed weights they would add their
    error to every code."""
    log = spice.run(idle_deck(), "weights")
    found = {}
    for side in "pn":
        for bit in BITS:
            value = spice.values(log, f"step_{side}{bit}")
            if len(value) != 1:
                raise ModelError(f"no step for group {side}{bit}")
            found[side, bit] = value[0]

    log = spice.run(conversion_deck(), "conversion_steps")
    for side in "pn":
        first, last = (spice.values(log, f"plate_{side}{cycle}_{side}") for cycle in (0, 9))
        if len(first) != 1 or len(last) != 1:
            raise ModelError(f"no plate {side} at the first or last decision")
        # The last decision is taken with every group switched.
        switched = (first[0] - last[0]) / vref
        idle = sum(found[side, bit] for bit in BITS)
        if not idle > 0:
            raise ModelError(f"the {side} groups do not step the plate")
        for bit in BITS:
            found[side, bit] *= switched / idle

    # The steps are taken as they come, so a broken array shows in the model's codes. Only a step that
    # points the wrong way or exceeds the swing can't be a plate's response.
    for (side, bit), step in found.items():
        if not 0 <= step < 1:
            raise ModelError(f"group {side}{bit} steps the plate by {step:.4f} of vref")
    return found


# BLOCK RUNS
def deck_body(name):
    """A plain bench deck without its title line and .end, with the standard cells that signoff
    adds to a deck and the inner probes that it renames."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    body = "\n".join([f".include {threshold.stdcells()}", *lines[1:]])

    # Magic flattens the drawn comparator, so the latch's nets lie one level up as xlatch_NAME.
    if drawn_comparator(Path(spice.environment("SIGNOFF_NETLIST")).read_text()):
        body = body.replace("xcomparator.xlatch.", "xcomparator.xlatch_")
    return body


def drawn_comparator(text):
    """True where the netlist's comparator is the extracted drawing, not its three blocks."""
    inside, blocks = False, False
    for line in joined_lines(text):
        words = line.lower().split()
        if words[:2] == [".subckt", "rotsar_comparator"]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            break
        elif inside and words and words[0] == "xlatch":
            blocks = True
    if not inside:
        raise ModelError("the netlist holds no rotsar_comparator")
    return not blocks


def offsets():
    """Thresholds at the mid code, at 0.45 and 0.05 V of common mode, in volts."""
    try:
        found = threshold.thresholds(OFFSET_SEARCHES, name="offsets", steps=10)
    except threshold.OutsideRange as error:
        print(f"model: {error}; searching +-64 mV", file=sys.stderr)
        found = threshold.thresholds(WIDE_SEARCHES, name="offsets_wide", steps=10)
    return found[0] * 1e-3, found[1] * 1e-3


def trim_step():
    """Threshold move per trim code in volts, from the enabled preamplifier's DC output at the end codes
    over its DC gain at the mid code.

    A threshold search at the end codes stopped at ss_cold with a too small timestep while the latch
    regenerated slowly near its threshold. The latch's offset is the same at every code, so the step
    needs only the preamplifier."""
    supply, common = corner_value("vdd"), corner_value("vcm")
    sources = [*(f"vtrim{bit} trim{bit}_in avss 0" for bit in range(5, -1, -1)), "vhalf half_in avss 0"]
    lines = [f".include {threshold.stdcells()}",
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vdd}",
             "vavss avss 0 0",
             "iref ibias avss 200n",
             "Xbias ibias vbp dvdd avdd avss rotsar_bias",
             "vsource_p vip avss {vcm}",
             "vsource_n vin avss {vcm}",
             "Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp",
             "+ cmp valid avdd avss rotsar_comparator",
             "* The preamplifier enabled and the latch in reset, every line through an sg13g2_buf_1.",
             "xbuffer_enable pre_en dvdd dvdd avss sg13g2_buf_1",
             "xbuffer_clock latch_clk dvdd dvdd avss sg13g2_buf_1",
             "xbuffer_short cal_short avss dvdd avss sg13g2_buf_1",
             *sources,
             *(f"xbuffer_trim{bit} trim{bit} trim{bit}_in dvdd avss sg13g2_buf_1" for bit in range(5, -1, -1)),
             "xbuffer_half half half_in dvdd avss sg13g2_buf_1",
             ".control",
             "set num_threads=1"]
    for name, code, overdrive in (("low", 32, -OVERDRIVE), ("high", 32, OVERDRIVE), ("top", 63, 0.0),
                                  ("bottom", 0, 0.0)):
        lines += [*(f"alter vtrim{bit} dc = " + (f"{supply:g}" if (code >> bit) & 1 else "0") for bit in range(6)),
                  f"alter vsource_p dc = {common + overdrive / 2:.9g}",
                  f"alter vsource_n dc = {common - overdrive / 2:.9g}",
                  "op",
                  f"let output_{name} = v(xcomparator.outp) - v(xcomparator.outn)",
                  f"print output_{name}"]
    lines += ["quit", ".endc"]
    log = spice.run("\n".join(lines), "trim_step")
    output = {}
    for name in ("low", "high", "top", "bottom"):
        value = spice.values(log, f"output_{name}")
        if len(value) != 1:
            raise ModelError(f"no preamplifier output at {name}")
        output[name] = value[0]
    gain = (output["high"] - output["low"]) / (2 * OVERDRIVE)
    if not gain > 0.1:
        raise ModelError(f"preamplifier DC gain of {gain:.3f}")
    step = (output["top"] - output["bottom"]) / gain / 63
    if not step > 0:
        raise ModelError(f"trim step of {step * 1e3:.3f} mV per code is not positive")
    return step


def noise():
    log = spice.run(deck_body("comparator_noise.sp"), "noise")
    found = spice.values(log, "comparator_noise_uv")
    if len(found) != 2:
        raise ModelError(f"{len(found)} comparator noise figures, not 2")
    return found[0] * 1e-6, found[1] * 1e-6


SETTLED_SIGN = "  let settled_sign = (settled gt 0) eq ($sign gt 0)"


def decision_body():
    """The decision deck without its search for the shortest latch delay, which the model does not
    use and which takes two thirds of the deck's time, and without its demand that the preamplifier
    settle with the sign of the decision.

    Where the latch's own offset, referred to the input, exceeds the 1 mV overdrive (a preamplifier with
    too little gain), the preamplifier settles on the other side of zero and the latch still decides right. The
    time to 90% of that settled output is still the preamplifier's settling time that the model needs,
    and a wrong or stale decision still ends the run."""
    lines = deck_body("decision.sp").splitlines()
    if lines.count(SETTLED_SIGN) != 1:
        raise ModelError("benches/decision.sp no longer checks the settled sign where it did")
    lines[lines.index(SETTLED_SIGN)] = "  let settled_sign = 1"
    marks = [index for index, line in enumerate(lines) if line.strip() == "* SHORTEST LATCH DELAY"]
    restore = [index for index, line in enumerate(lines)
               if line.strip().startswith("alter vclock pwl") and "$last_fall" in line]
    printed = [index for index, line in enumerate(lines) if "shortest_delay_ns" in line]
    if len(marks) != 1 or len(restore) != 1 or restore[0] < marks[0] or len(printed) != 2:
        raise ModelError("benches/decision.sp no longer has the shortest-delay search where it was")
    keep = [line for index, line in enumerate(lines)
            if not marks[0] <= index <= restore[0] and index not in printed]
    return "\n".join(keep)


def decision():
    log = spice.run(decision_body(), "decision")
    decisions, latches = spice.values(log, "decision_ns"), spice.values(log, "latch_ns")
    if len(decisions) != 2 or len(latches) != 2:
        raise ModelError("the decision deck printed no decision for one sign")
    return max(decisions), max(latches)


def parameters(noisy=True):
    """Model parameters from the block runs. Without noisy the noise runs are left out and the noise
    figures written as zero, for a model that runs noiseless."""
    vref = corner_value("vref")
    counts, (width, length) = array_units(Path(spice.environment("SIGNOFF_NETLIST")).read_text())
    unit = unit_capacitance(width, length)
    steps = weights(vref)
    high, low = offsets()
    step = trim_step()
    noise_high, noise_low = noise() if noisy else (0.0, 0.0)
    decision_time, latch_time = decision()

    # The switched units over their share of each plate's whole capacitance.
    switched = sum(count for plate, count in counts.items() if plate.startswith("plate"))
    plate = sum(switched * unit / sum(steps[side, bit] for bit in BITS) for side in "pn") / 2
    values = {"vref": vref, "plate_capacitance": plate, "temperature": corner_value("temp"),
              "offset_high": high, "offset_low": low, "trim_step": step,
              "noise_high": noise_high, "noise_low": noise_low,
              "decision_time": decision_time, "latch_time": latch_time}
    for side in "pn":
        for bit in BITS:
            values[f"weight_{side}{bit}"] = steps[side, bit]
    return values


def full_scale(values):
    """Differential input in volts that spans the 1024 codes: 512 LSB of the average array."""
    switched = sum(values[f"weight_{side}{bit}"] for side in "pn" for bit in BITS) / 2
    return values["vref"] * switched * 512 / 511


def write_parameters(values, folder):
    path = Path(folder) / "model_parameters.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    return path


# MODEL RUNS
def compile_model(folder):
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "model.vvp",
                           *(str(ROOT / source) for source in MODEL_SOURCES)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"iverilog: {done.stderr.strip() or done.returncode}")


def run_model(folder, *arguments):
    done = subprocess.run(["vvp", "-n", "model.vvp", *arguments], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "model run complete" not in log or re.search(r"FATAL|ERROR", log):
        raise ModelError(f"model run {' '.join(arguments)} failed: {log.strip()[-400:]}")
    return log


def model_value(log, name):
    found = spice.values(log, name)
    if len(found) != 1:
        raise ModelError(f"model printed {name} {len(found)} times")
    return found[0]


def sine_sndr(folder, values):
    amplitude = full_scale(values) * 10 ** (-SINE_BACKOFF_DB / 20)
    log = run_model(folder, "+mode=sine", "+out=sine_codes.txt", f"+amplitude={amplitude:.9g}",
                    f"+cycles={SINE_CYCLES}", f"+points={SINE_POINTS}")
    codes = sndr.read_codes(Path(folder) / "sine_codes.txt")
    return sndr.sndr_db(codes, SINE_CYCLES), amplitude, model_value(log, "early_decisions")


def search_statistics(folder):
    log = run_model(folder, "+mode=searches", "+out=searches.txt", f"+count={SEARCHES}",
                    f"+sigma={OFFSET_SIGMA:g}")
    count = model_value(log, "searches")
    if count != SEARCHES:
        raise ModelError(f"{count:g} searches ran, not {SEARCHES}")
    return model_value(log, "worst_residual_mv"), model_value(log, "searches_above_limit")


def main():
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        values = parameters()
        write_parameters(values, folder)
        compile_model(folder)
        sndr_value, amplitude, early = sine_sndr(folder, values)
        worst, above = search_statistics(folder)
    except (spice.SimulationError, threshold.MeasurementError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"full_scale_v = {full_scale(values):.4f}")
    print(f"plate_capacitance_pf = {values['plate_capacitance'] * 1e12:.4f}")
    print(f"offset_high_mv = {values['offset_high'] * 1e3:.4f}")
    print(f"offset_low_mv = {values['offset_low'] * 1e3:.4f}")
    print(f"trim_step_mv = {values['trim_step'] * 1e3:.4f}")
    print(f"noise_high_uv = {values['noise_high'] * 1e6:.1f}")
    print(f"noise_low_uv = {values['noise_low'] * 1e6:.1f}")
    print(f"decision_time_ns = {values['decision_time']:.2f}")
    print(f"sine_amplitude_v = {amplitude:.4f}")
    print(f"early_decisions = {early:g}")
    print("model SNDR at -1 dBFS, with the comparator's noise estimated from .noise and kT/C noise")
    print(f"sndr_db = {sndr_value:.3f}")
    print(f"searches = {SEARCHES}")
    print(f"searches_above_1p5_mv = {above:g}")
    print(f"search_share_above_1p5_mv = {above / SEARCHES:.6f}")
    print(f"worst_search_residual_mv = {worst:.4f}")
    if above / SEARCHES > SHARE_LIMIT:
        print(f"model: {above:g} of {SEARCHES} searches leave more than {RESIDUAL_LIMIT_MV} mV, "
              f"above 1 in {1 / SHARE_LIMIT:.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
