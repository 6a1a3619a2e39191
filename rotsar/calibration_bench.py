import math
import os
import re
import sys
from pathlib import Path

from rotsar import sequence, spice, threshold
from rotsar.sequence import SAMPLE_RESET, TRIM_RESET

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 600e3
RESET_RELEASE = 2.25 * PERIOD
FIRST_CYCLE = 3.5  # periods to the start of cycle 0, two edges after release behind the reset synchroniser
CYCLES = sequence.cycles()
CAL_DONE = sequence.action_edge(CYCLES["BIT0_LAST"], FIRST_CYCLE) * PERIOD
SEARCH_START = sequence.action_edge(CYCLES["SETTLE_END"], FIRST_CYCLE) * PERIOD  # first comparison
STOP = CAL_DONE + 0.6 * PERIOD  # the trim lines are read half a period after cal_done
POWER_UP = 1e-6  # supplies, reference and bias ramp up from zero in this time
RESET_FALL = 3e-9  # before the first clock edge, so the engine's outputs take their reset levels
COMMON_MODES = (0.45, 0.05)
HELD_INPUT = 0.7
# The residual is searched within +-2 mV in 6 trials and the 0.05 V threshold within +-0.25 mV of it in 3,
# both on a grid of 62.5 uV. A threshold outside its window is searched again over +-64 mV on the same
# grid, so the printed figure stays exact.
SEARCH_SPAN = 0.002
SEARCH_STEPS = 6
SHIFT_SPAN = 0.00025
SHIFT_STEPS = 3
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"^\s*(@n\.\S+\[[wl]\])\s*=\s*(\S+)\s*$", re.M)


class ReadError(RuntimeError):
    pass


def logic_include():
    text = (ROOT / "benches" / "rotsar_logic.inc").read_text()
    engine = ROOT / "build" / "rotsar_sar.vvp"
    if not engine.is_file():
        raise ReadError(f"{engine} is missing; run make first")

    # ngspice lowercases the string parameters of a model, so a project path with capitals can't be
    # opened. The engine is linked into the run folder and named relative to it.
    link = Path(spice.environment("SIGNOFF_DIR")) / "rotsar_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(engine)
    return text.replace("$ROOT/build/rotsar_sar.vvp", "./rotsar_sar.vvp")


def deck(supply, differential):
    trims = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
    dacs = " ".join(f"dac_{side}{bit}" for side in "pn" for bit in range(8, -1, -1))
    codes = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    return "\n".join([
        f".include {threshold.stdcells()}",
        logic_include(),
        f".param period={PERIOD:.6e}",
        "",
        "* SUPPLIES",
        "* The run starts at power-up with no initial condition, as the conversion bench does. With the drawn",
        "* comparator the operating point failed in two of 30 mismatch samples at tt.",
        f"vavdd avdd 0 pwl(0 0 {POWER_UP:.6e} {{vdd}})",
        f"vdvdd dvdd 0 pwl(0 0 {POWER_UP:.6e} {{vdd}})",
        f"vvref vref 0 pwl(0 0 {POWER_UP:.6e} {{vref}})",
        "vavss avss 0 0",
        f"iref ibias avss pwl(0 0 {POWER_UP:.6e} 200n)",
        "",
        "* BIAS AND COMPARATOR",
        # Mismatch is drawn instance by instance in deck order, and the threshold search runs in an
        # ngspice process of its own. The bias and the comparator come first, as in the threshold
        # deck, so both draw the same sample, and size_check proves it.
        "Xbias ibias vbp dvdd avdd avss rotsar_bias",
        f"Xcomparator vip vin cal_short pre_en latch_clk {trims} half vbp",
        "+ cmp valid avdd avss rotsar_comparator",
        "",
        "* INPUTS",
        "* A large differential input is held through calibration, so the search only sees the offset",
        "* once the sampling switches have opened and the short has equalised the plates.",
        f"vsource_p source_p avss {{vcm + {differential / 2:g}}}",
        f"vsource_n source_n avss {{vcm - {differential / 2:g}}}",
        "rsource_p source_p input_p 1k",
        "rsource_n source_n input_n 1k",
        "Xswitch_p input_p vip sample avdd avss rotsar_bootstrap",
        "Xswitch_n input_n vin sample avdd avss rotsar_bootstrap",
        "",
        "* ARRAYS",
        "* 512 units of 6.3 fF to vref, where rotsar_cdac's bottom plates sit while its lines are low, and the",
        "* 71 fF of top-plate wiring to avss. A plate that is not driven follows the reference as it ramps up.",
        "Xarray_p vip vref cap_cmim w=46u l=46u",
        "Xarray_n vin vref cap_cmim w=46u l=46u",
        "Xwire_p vip avss cparasitic c=71f",
        "Xwire_n vin avss cparasitic c=71f",
        "",
        "* CLOCK, RESET AND ENGINE",
        "* The first clock edge comes half a period after power-up. Reset falls before it, so the engine's",
        "* outputs hold their reset levels from the start, as a power-on reset holds them on a chip.",
        "vclock clk avss pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})",
        f"vreset rst_n avss pwl(0 {{vdd}} {RESET_FALL:.6e} {{vdd}} {RESET_FALL + 5e-9:.6e} 0 "
        f"{RESET_RELEASE:.6e} 0 {RESET_RELEASE + 5e-9:.6e} {{vdd}})",
        f"Xlogic clk rst_n cmp valid sample cal_short {dacs}",
        f"+ {trims} half latch_clk pre_en {codes} done cal_done dvdd avss rotsar_logic",
        "",
        ".control",
        "set num_threads=1",
        f"save cal_done done half cal_short sample avdd vip vin {trims}",
        f"tran 20n {STOP:.6e} uic",
        f"meas tran cal_time when v(cal_done)={0.5 * supply:g} rise=1",
        f"let read_time = cal_time + {0.5 * PERIOD:.6e}",
        *(f"meas tran trim_level{bit} find v(trim{bit}) at=$&read_time" for bit in range(6)),
        "meas tran half_level find v(half) at=$&read_time",
        "meas tran short_level find v(cal_short) at=$&read_time",
        "meas tran supply find v(avdd) at=$&read_time",
        f"meas tran sample_reset_low min v(sample) from={POWER_UP + 0.1e-6:.6e} to={RESET_RELEASE:.6e}",
        f"meas tran sample_reset_high max v(sample) from={POWER_UP + 0.1e-6:.6e} to={RESET_RELEASE:.6e}",
        "let plate_common = (v(vip) + v(vin)) / 2",
        f"meas tran plates_common avg plate_common from={SEARCH_START:.6e} to={CAL_DONE - 10e-9:.6e}",
        *(f"meas tran reset_trim_level{bit} find v(trim{bit}) at={RESET_RELEASE - 10e-9:.6e}"
          for bit in range(6)),
        "print sample_reset_low",
        "print sample_reset_high",
        "print plates_common",
        "let done_peak = vecmax(v(done))",
        "let plate_difference = v(vip) - v(vin)",
        f"meas tran plates_equalised find plate_difference at={SEARCH_START - 10e-9:.6e}",
        "let equalised_mv = 1e3 * abs(plates_equalised)",
        "print equalised_mv",
        "print done_peak",
        *size_prints(),
        "quit",
        ".endc",
    ])


def subcircuits(text):
    """Instances (name, cell) of every .subckt in a netlist text, by subcircuit name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.append((words[0], [word for word in words if "=" not in word][-1]))
    return found


def kit_transistors(cells, instance, cell):
    """Paths and models of every kit MOS below one instance of cell."""
    if cell not in cells:
        raise ReadError(f"no subcircuit {cell}")
    for name, model in cells[cell]:
        path = f"{instance}.{name}"
        if model in KIT_MOS:
            yield path, model
        elif model in cells:
            yield from kit_transistors(cells, path, model)


def size_prints():
    """Print lines for the drawn width and length of every transistor of the bias and the comparator."""
    # The run's netlist holds the comparator: flat where it is extracted, in its blocks where it is the
    # schematic.
    cells = subcircuits(Path(spice.environment("SIGNOFF_NETLIST")).read_text())
    found = [*kit_transistors(cells, "xbias", "rotsar_bias"),
             *kit_transistors(cells, "xcomparator", "rotsar_comparator")]
    if not found:
        raise ReadError("no transistors in the bias or the comparator")
    return [f"print @n.{path}.n{model}[{size}]" for path, model in found for size in "wl"]


def sizes(log):
    found = {name: float(value) for name, value in SIZE.findall(log)}
    if not found:
        raise ReadError("no transistor sizes printed")
    return found


def size_check(calibration_log, threshold_log):
    """Fails unless the threshold deck draws the same mismatch sample as the calibration run."""
    own, other = sizes(calibration_log), sizes(threshold_log)
    if own.keys() != other.keys():
        raise ReadError("the threshold deck holds other transistors than the calibration run")
    for name, value in own.items():
        if not math.isclose(value, other[name], rel_tol=1e-9):
            raise ReadError(f"{name} is {value} in the calibration run and {other[name]} in the threshold deck")


def one(log, name):
    found = spice.values(log, name)
    if len(found) != 1:
        raise ReadError(f"{name} printed {len(found)} times, not once")
    return found[0]


def trim_code(levels, supply):
    """Code from the six trim line voltages, bit 5 first; every line must sit near a rail."""
    if len(levels) != 6:
        raise ReadError(f"{len(levels)} trim levels, not 6")
    if not supply > 0:
        raise ReadError(f"supply of {supply} V")
    code = 0
    for level in levels:
        if level > 0.9 * supply:
            bit = 1
        elif level < 0.1 * supply:
            bit = 0
        else:
            raise ReadError(f"trim line at {level} V with a {supply} V supply")
        code = 2 * code + bit
    return code


def read_calibration(log):
    """Trim code left by the start-up search, after checking that the search ended as it should."""
    supply = one(log, "supply")
    cal_time = one(log, "cal_time")
    if abs(cal_time - CAL_DONE) > 0.05 * PERIOD:
        raise ReadError(f"cal_done at {cal_time / PERIOD:.3f} clock periods, not {CAL_DONE / PERIOD:.1f}")
    for name in ("half_level", "short_level", "done_peak"):
        if one(log, name) > 0.1 * supply:
            raise ReadError(f"{name} of {one(log, name)} V after calibration")
    low, high = one(log, "sample_reset_low"), one(log, "sample_reset_high")
    if (low < 0.9 * supply) if SAMPLE_RESET else (high > 0.1 * supply):
        raise ReadError(f"sample between {low:.3f} and {high:.3f} V while reset is held, "
                        f"not at its reset level {SAMPLE_RESET}")
    reset_trim = trim_code([one(log, f"reset_trim_level{bit}") for bit in range(5, -1, -1)], supply)
    if reset_trim != TRIM_RESET:
        raise ReadError(f"trim code {reset_trim} while reset is held, not its reset code {TRIM_RESET}")
    return trim_code([one(log, f"trim_level{bit}") for bit in range(5, -1, -1)], supply)


def held_input(seed):
    """Differential input in volts held through calibration, its sign alternating from sample to sample."""
    try:
        number = int(seed)
    except ValueError as error:
        raise ReadError(f"seed {seed!r} is not a whole number") from error
    return HELD_INPUT if number % 2 == 0 else -HELD_INPUT


def figures(upper, lower):
    """Residual and common-mode shift from the thresholds in mV at 0.45 V and at 0.05 V."""
    return {"offset_after_cal_mv": max(abs(upper), abs(lower)),
            "offset_shift_mv": abs(lower - upper)}


def neighbour_figures(below, found, above, ideal):
    """Thresholds in mV at the found code, its neighbours and with the ideal drive, as record figures.

    A HIGH trim bit lowers the threshold, so the code below has the higher threshold and both steps are
    positive for a monotonic DAC.
    """
    return {"step_below_mv": below - found,
            "step_above_mv": found - above,
            "residual_over_half_step": abs(found) / (0.5 * min(below - found, found - above)),
            "drive_shift_mv": found - ideal}


def record_neighbours(code):
    """Thresholds at 0.45 V of the found code and both neighbours, and of the found code with ideal drive."""
    if not 0 < code < 63:
        raise ReadError(f"code {code} has no neighbour on one side")
    searches = [threshold.Search(candidate, False, COMMON_MODES[0]) for candidate in (code - 1, code, code + 1)]
    below, found, above = threshold.thresholds(searches, "neighbours")
    ideal = threshold.thresholds([threshold.Search(code, False, COMMON_MODES[0])], "ideal_drive",
                                 drive="ideal")[0]
    return below, found, above, ideal


def size_deck():
    netlist = threshold.deck([]).split(".control")[0]
    return "\n".join([netlist, ".control", "set num_threads=1", "op", *size_prints(), "quit", ".endc"])


def residuals(code, calibration_log):
    """Thresholds in mV at the found code at 0.45 V and 0.05 V, after checking that the threshold deck
    draws the calibration run's mismatch sample."""
    searches = [threshold.Search(code, False, COMMON_MODES[0], SEARCH_STEPS, SEARCH_SPAN),
                threshold.Search(code, False, COMMON_MODES[1], SHIFT_STEPS, SHIFT_SPAN, after=0)]
    logs = []
    try:
        found = threshold.thresholds(searches, "threshold", prints=size_prints(), logs=logs)
    except threshold.OutsideRange:
        found = None
    size_check(calibration_log, logs[0])
    if found is None:
        searches = [threshold.Search(code, False, common_mode) for common_mode in COMMON_MODES]
        found = threshold.thresholds(searches, "threshold_wide")
    return found


def main(arguments):
    neighbours = arguments == ["--neighbours"]
    if arguments and not neighbours:
        print("usage: python3 -m rotsar.calibration_bench [--neighbours]", file=sys.stderr)
        return 2
    try:
        supply = float(spice.environment("SIGNOFF_VDD"))
        differential = held_input(os.environ.get("SIGNOFF_SEED", "0"))
        log = spice.run(deck(supply, differential), "calibration")
        code = read_calibration(log)
        if neighbours:
            recorded = record_neighbours(code)
            size_check(log, spice.run(size_deck(), "size_check"))
        else:
            upper, lower = residuals(code, log)
    except (spice.SimulationError, threshold.MeasurementError, ReadError, OSError, ValueError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        return 1

    print(f"held_input_v = {differential:g}")
    print(f"equalised_mv = {one(log, 'equalised_mv'):.4f}")
    print(f"plates_common_mode_v = {one(log, 'plates_common'):.4f}")
    print(f"trim_code = {code}")
    if neighbours:
        for name, value in zip(("threshold_below_mv", "threshold_found_mv", "threshold_above_mv",
                                "threshold_ideal_drive_mv"), recorded):
            print(f"{name} = {value:.4f}")
        for name, value in neighbour_figures(*recorded).items():
            print(f"{name} = {value:.4f}")
        return 0
    print(f"threshold_cm045_mv = {upper:.4f}")
    print(f"threshold_cm005_mv = {lower:.4f}")
    for name, value in figures(upper, lower).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
