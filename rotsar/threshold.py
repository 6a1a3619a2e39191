import math
import re
from dataclasses import dataclass
from pathlib import Path

from rotsar import spice

RANGE = 0.064
STEPS = 11
PRESET = 0.1
HALF_PERIOD = 0.5 / 600e3
COMMON_TOLERANCE = 2e-3
TRIAL = re.compile(r"^trial search=(\S+) diff=(\S+) preset=(\S+) preset_cmp=(\S+) cmp=(\S+) "
                   r"valid=(\S+) reset_valid=(\S+) supply=(\S+) common=(\S+)\s*$", re.M)


class MeasurementError(RuntimeError):
    pass


class OutsideRange(MeasurementError):
    pass


@dataclass(frozen=True)
class Search:
    code: int
    half: bool = False
    common_mode: float = 0.45
    steps: int | None = None     # trials, when not the call's
    span: float | None = None    # searched range +-span in volts about centre, when not the call's
    centre: float = 0.0          # V
    after: int | None = None     # earlier search whose threshold, on this search's grid, adds to centre


@dataclass(frozen=True)
class Trial:
    search: int
    diff: float
    preset: float
    preset_cmp: float
    cmp: float
    valid: float
    reset_valid: float
    supply: float
    common: float


def trial_lines(log):
    trials = []
    for match in TRIAL.finditer(log):
        try:
            fields = [float(field) for field in match.groups()[1:]]
            trials.append(Trial(int(match.group(1)), *fields))
        except ValueError as error:
            raise MeasurementError(f"garbled trial line: {match.group(0)}") from error
        if not all(math.isfinite(field) for field in fields):
            raise MeasurementError(f"trial line with a value that is not finite: {match.group(0)}")
    return trials


def threshold_from_trials(trials, common_mode=None):
    """Threshold in volts from the trials of one search: midway between the highest input that gave
    cmp=0 and the lowest that gave cmp=1.

    A trial may end with no decision only where the comparator cannot decide, at its threshold: once in a
    search, and strictly between the inputs that gave cmp=0 and cmp=1. At ss_cold the latch can hold both
    decide nodes at about 0.41 V when its input lies that close to the threshold. Any other trial without a
    decision fails the search."""
    if not trials:
        raise MeasurementError("no trials")
    below, above, undecided = [], [], []
    for trial in trials:
        level = trial.supply / 2
        if not trial.supply > 0:
            raise MeasurementError(f"supply {trial.supply} V at {trial.diff} V")

        # Each trial must end in a fresh decision, after a preset of known sign.
        if trial.reset_valid > level:
            raise MeasurementError(f"valid still high in reset at {trial.diff} V")
        if (trial.preset_cmp > level) != (trial.preset > 0):
            raise MeasurementError(f"preset of {trial.preset} V decided the wrong way")
        if common_mode is not None and abs(trial.common - common_mode) > COMMON_TOLERANCE:
            raise MeasurementError(f"plates at {trial.common} V of common mode, not {common_mode} V")
        if trial.valid < level:
            undecided.append(trial.diff)
            continue

        (above if trial.cmp > level else below).append(trial.diff)
    if len(undecided) > 1 or (undecided and not (below and above)):
        raise MeasurementError(f"no decision at {undecided[0]} V")
    if not below or not above:
        raise OutsideRange("threshold outside the searched range")
    if max(below) > min(above):
        raise MeasurementError(f"cmp=0 at {max(below)} V above cmp=1 at {min(above)} V")
    if undecided and not max(below) < undecided[0] < min(above):
        raise MeasurementError(f"no decision at {undecided[0]} V, away from the threshold")
    return (max(below) + min(above)) / 2


def stdcells():
    return Path(spice.environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def controls(drive, fall, rise, trial_fall):
    """Netlist lines that drive latch_clk, pre_en, cal_short, the trim lines and half."""
    clock = (f"pwl(0 {{vdd}} {fall:.6e} {{vdd}} {fall + 5e-9:.6e} 0 {rise:.6e} 0 "
             f"{rise + 5e-9:.6e} {{vdd}} {trial_fall:.6e} {{vdd}} {trial_fall + 5e-9:.6e} 0)")
    sources = [*(f"vtrim{bit} trim{bit}_in avss 0" for bit in range(5, -1, -1)), "vhalf half_in avss 0"]
    if drive == "conversion":
        return ["* CONTROLS",
                "* The engine drives latch_clk = clk and pre_en = not valid while it compares, and every control",
                "* through an sg13g2_buf_1 on dvdd. The inverter stands for the engine's gate, so the preamplifier",
                "* is off from each decision to the next rise, as in a conversion. The buffers come after the",
                "* comparator, so the comparator draws the same mismatch sample as in the calibration run.",
                f"vclock clock_in avss {clock}",
                "xbuffer_clock latch_clk clock_in dvdd avss sg13g2_buf_1",
                "xnot_valid valid_b valid dvdd avss sg13g2_inv_1",
                "xbuffer_enable pre_en valid_b dvdd avss sg13g2_buf_1",
                "xbuffer_short cal_short avss dvdd avss sg13g2_buf_1",
                *sources,
                *(f"xbuffer_trim{bit} trim{bit} trim{bit}_in dvdd avss sg13g2_buf_1" for bit in range(5, -1, -1)),
                "xbuffer_half half half_in dvdd avss sg13g2_buf_1"]
    if drive == "ideal":
        return ["* CONTROLS",
                "* Ideal sources with the preamplifier off for only 48 ns before the trial, as the first cut's",
                "* threshold deck drove it. Kept for the record of how much the drive moves a threshold.",
                f"vclock latch_clk avss {clock}",
                f"venable pre_en avss pwl(0 {{vdd}} {rise - 48e-9:.6e} {{vdd}} {rise - 46e-9:.6e} 0 "
                f"{rise:.6e} 0 {rise + 2e-9:.6e} {{vdd}})",
                "vshort cal_short avss 0",
                *sources,
                *(f"rtrim{bit} trim{bit} trim{bit}_in 1" for bit in range(5, -1, -1)),
                "rhalf half half_in 1"]
    raise ValueError(f"drive {drive!r} is neither conversion nor ideal")


def deck(searches, steps=STEPS, span=RANGE, drive="conversion", prints=()):
    """Bench text: comparator and bias, one binary search of the input per entry of searches, and the
    print lines of prints after the first operating point."""
    fall = 20e-9
    rise = fall + HALF_PERIOD
    trial_fall = rise + HALF_PERIOD
    stop = trial_fall + 60e-9
    # The comparator comes from the run's netlist: the extracted one where signoff has the layout.
    lines = [f".include {stdcells()}",
             "* ngspice stalled with a too small timestep at node ibias as the latch fired in some trials at",
             "* ss_cold. A shunt of 1e-15 S on every node, the conductance of the project's gmin, removes the",
             "* stall and leaves the thresholds as they were.",
             ".options rshunt=1e15",
             "* Every operating point here ends in gmin stepping, so the plain Newton attempt before it is",
             "* skipped. The thresholds come out as before.",
             ".options noopiter",
             "",
             "* SUPPLIES AND BIAS",
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vdd}",
             "vavss avss 0 0",
             "iref ibias avss 200n",
             "Xbias ibias vbp dvdd avdd avss rotsar_bias",
             "",
             "* INPUTS",
             "* The preset is decided at the first clock fall. The trial input arrives with the next rise and",
             "* is decided at the fall after it, as in a conversion cycle.",
             "vsource_p source_p avss pwl(0 {vcm} 1u {vcm})",
             "vsource_n source_n avss pwl(0 {vcm} 1u {vcm})",
             "rsource_p source_p vip 1k",
             "rsource_n source_n vin 1k",
             "* Plain capacitors stand for the arrays. The 55 mOhm series resistor of the kit's cap_cmim",
             "* made a femtosecond node on the plates that stopped some transients with a too small timestep.",
             "carray_p vip avss 3.2p",
             "carray_n vin avss 3.2p",
             "",
             "Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp",
             "+ cmp valid avdd avss rotsar_comparator",
             "",
             *controls(drive, fall, rise, trial_fall),
             "",
             ".control",
             "set num_threads=1",
             "op",
             *prints,
             "let supply = v(dvdd)",
             "set level = \"$&supply\"",
             "destroy all",
             "save cmp valid avdd vip vin"]

    # Sources are changed by alter, never by alterparam and reset, so the netlist is parsed once.
    for index, search in enumerate(searches):
        if not 0 <= search.code <= 63:
            raise ValueError(f"trim code {search.code} is outside 0 to 63")
        half_width = search.span or span
        trials = search.steps or steps
        lines += [*(f"alter vtrim{bit} dc = " + ("$level" if (search.code >> bit) & 1 else "0")
                    for bit in range(6)),
                  "alter vhalf dc = " + ("$level" if search.half else "0"),
                  f"let common_mode = {search.common_mode:g}"]
        if search.after is None:
            lines.append(f"let centre = {search.centre:g}")
        else:
            if not 0 <= search.after < index:
                raise ValueError(f"search {index} follows search {search.after}, which does not come before it")
            # The window's ends stay on the grid that a wide search would visit, so a threshold inside it
            # is found exactly where the wide search finds it.
            grid = 2 * half_width / 2 ** trials
            lines.append(f"let centre = {grid:.9g} * floor(threshold{search.after} / {grid:.9g} + 0.5) "
                         f"+ {search.centre:g}")
        lines += [f"let low = centre - {half_width:g}",
                  f"let high = centre + {half_width:g}",
                  "set low = \"$&low\"",
                  "set high = \"$&high\"",
                  "set step = 0",
                  f"while $step lt {trials}",
                  "  let mid = ($low + $high) / 2",
                  "  set mid = \"$&mid\"",
                  f"  let preset = {PRESET:g} * (2 * (mid lt 0) - 1)",
                  "  set preset = \"$&preset\"",
                  "  let level_p = common_mode + preset / 2",
                  "  let level_n = common_mode - preset / 2",
                  "  let trial_p = common_mode + mid / 2",
                  "  let trial_n = common_mode - mid / 2",
                  "  set level_p = \"$&level_p\"",
                  "  set level_n = \"$&level_n\"",
                  "  set trial_p = \"$&trial_p\"",
                  "  set trial_n = \"$&trial_n\"",
                  f"  alter vsource_p pwl = [ 0 $level_p {rise - 1e-9:.6e} $level_p {rise + 2e-9:.6e} $trial_p ]",
                  f"  alter vsource_n pwl = [ 0 $level_n {rise - 1e-9:.6e} $level_n {rise + 2e-9:.6e} $trial_n ]",
                  f"  tran 40n {stop:.6e}",
                  f"  meas tran preset_cmp find v(cmp) at={rise - 10e-9:.6e}",
                  f"  meas tran reset_valid find v(valid) at={trial_fall - 5e-9:.6e}",
                  f"  meas tran trial_cmp find v(cmp) at={stop:.6e}",
                  f"  meas tran trial_valid find v(valid) at={stop:.6e}",
                  f"  meas tran supply find v(avdd) at={stop:.6e}",
                  f"  meas tran plate_p find v(vip) at={stop:.6e}",
                  f"  meas tran plate_n find v(vin) at={stop:.6e}",
                  "  let common = (plate_p + plate_n) / 2",
                  f"  echo \"trial search={index} diff=$mid preset=$preset preset_cmp=$&preset_cmp "
                  "cmp=$&trial_cmp valid=$&trial_valid reset_valid=$&reset_valid supply=$&supply common=$&common\"",
                  "  if trial_cmp gt supply / 2",
                  "    set high = $mid",
                  "  else",
                  "    set low = $mid",
                  "  end",
                  "  destroy all",
                  "  let next = $step + 1",
                  "  set step = \"$&next\"",
                  "end",
                  f"let threshold{index} = ($low + $high) / 2"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def thresholds(searches, name="threshold", steps=STEPS, span=RANGE, drive="conversion", prints=(),
               logs=None):
    """Thresholds in mV (the differential input vip - vin at which cmp turns to 1), one per search,
    each searched over +-span volts in steps trials. The run's log is appended to logs where given."""
    searches = list(searches)
    log = spice.run(deck(searches, steps, span, drive, prints), name)
    if logs is not None:
        logs.append(log)
    trials = trial_lines(log)
    found = []
    for index in range(len(searches)):
        own = [trial for trial in trials if trial.search == index]
        expected = searches[index].steps or steps
        if len(own) != expected:
            raise MeasurementError(f"search {index} printed {len(own)} trials, not {expected}")
        found.append(1e3 * threshold_from_trials(own, searches[index].common_mode))
    return found


def find_threshold(code, half=False, common_mode=0.45, name="threshold", steps=STEPS, span=RANGE):
    return thresholds([Search(code, half, common_mode)], name, steps, span)[0]
