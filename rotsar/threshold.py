import re
from dataclasses import dataclass
from pathlib import Path

from rotsar import spice

ROOT = Path(__file__).resolve().parents[1]
RANGE = 0.064
STEPS = 11
PRESET = 0.1
COMMON_TOLERANCE = 2e-3
TRIAL = re.compile(r"^trial search=(\S+) diff=(\S+) preset=(\S+) preset_cmp=(\S+) cmp=(\S+) "
                   r"valid=(\S+) reset_valid=(\S+) supply=(\S+) common=(\S+)\s*$", re.M)


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Search:
    code: int
    half: bool = False
    common_mode: float = 0.45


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
            trials.append(Trial(int(match.group(1)), *(float(field) for field in match.groups()[1:])))
        except ValueError as error:
            raise MeasurementError(f"garbled trial line: {match.group(0)}") from error
    return trials


def threshold_from_trials(trials, common_mode=None):
    """Threshold in volts from the trials of one search: midway between the highest input that gave
    cmp=0 and the lowest that gave cmp=1."""
    if not trials:
        raise MeasurementError("no trials")
    below, above = [], []
    for trial in trials:
        level = trial.supply / 2
        if not trial.supply > 0:
            raise MeasurementError(f"supply {trial.supply} V at {trial.diff} V")

        # Each trial must end in a fresh decision, after a preset of known sign.
        if trial.reset_valid > level:
            raise MeasurementError(f"valid still high in reset at {trial.diff} V")
        if trial.valid < level:
            raise MeasurementError(f"no decision at {trial.diff} V")
        if (trial.preset_cmp > level) != (trial.preset > 0):
            raise MeasurementError(f"preset of {trial.preset} V decided the wrong way")
        if common_mode is not None and abs(trial.common - common_mode) > COMMON_TOLERANCE:
            raise MeasurementError(f"plates at {trial.common} V of common mode, not {common_mode} V")

        (above if trial.cmp > level else below).append(trial.diff)
    if not below or not above:
        raise MeasurementError("threshold outside the searched range")
    if max(below) > min(above):
        raise MeasurementError(f"cmp=0 at {max(below)} V above cmp=1 at {min(above)} V")
    return (max(below) + min(above)) / 2


def deck(searches, steps=STEPS, span=RANGE):
    """Bench text: comparator and bias, one binary search of the input per entry of searches."""
    lines = [f".include {ROOT / 'cells' / 'rotsar_comparator.spice'}",
             "",
             "* SUPPLIES AND BIAS",
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vdd}",
             "vavss avss 0 0",
             "iref ibias avss 200n",
             "Xbias ibias vbp dvdd avdd avss rotsar_bias",
             "",
             "* INPUTS",
             "* The preset decision is taken at 200 ns. The trial input arrives with the next clock",
             "* rise and is decided 833 ns later, as in a conversion cycle.",
             "vsource_p source_p avss pwl(0 {vcm} 1u {vcm})",
             "vsource_n source_n avss pwl(0 {vcm} 1u {vcm})",
             "rsource_p source_p vip 1k",
             "rsource_n source_n vin 1k",
             "* Plain capacitors stand for the arrays. The 55 mOhm series resistor of the kit's cap_cmim",
             "* made a femtosecond node on the plates that stopped some transients with a too small timestep.",
             "carray_p vip avss 3.2p",
             "carray_n vin avss 3.2p",
             "",
             "* CONTROLS",
             "vclock latch_clk avss pwl(0 {vdd} 200n {vdd} 202n 0 300n 0 302n {vdd} 1135n {vdd} 1137n 0)",
             "venable pre_en avss pwl(0 {vdd} 250n {vdd} 252n 0 300n 0 302n {vdd})",
             "vshort cal_short avss 0",
             *(f"vtrim{bit} trim{bit} avss 0" for bit in range(5, -1, -1)),
             "vhalf half avss 0",
             "",
             "Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp",
             "+ cmp valid avdd avss rotsar_comparator",
             "",
             ".control",
             "set num_threads=1",
             "op",
             "let supply = v(dvdd)",
             "set level = \"$&supply\"",
             "destroy all"]

    # Sources are changed by alter, never by alterparam and reset, so the netlist is parsed once.
    for index, search in enumerate(searches):
        if not 0 <= search.code <= 63:
            raise ValueError(f"trim code {search.code} is outside 0 to 63")
        lines += [*(f"alter vtrim{bit} dc = " + ("$level" if (search.code >> bit) & 1 else "0")
                    for bit in range(6)),
                  "alter vhalf dc = " + ("$level" if search.half else "0"),
                  f"let common_mode = {search.common_mode:g}",
                  f"set low = {-span:g}",
                  f"set high = {span:g}",
                  "set step = 0",
                  f"while $step < {steps}",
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
                  "  alter vsource_p pwl = [ 0 $level_p 3e-7 $level_p 3.02e-7 $trial_p ]",
                  "  alter vsource_n pwl = [ 0 $level_n 3e-7 $level_n 3.02e-7 $trial_n ]",
                  "  tran 10n 1.4u",
                  "  meas tran preset_cmp find v(cmp) at=290n",
                  "  meas tran reset_valid find v(valid) at=1.12u",
                  "  meas tran trial_cmp find v(cmp) at=1.4u",
                  "  meas tran trial_valid find v(valid) at=1.4u",
                  "  meas tran supply find v(avdd) at=1.4u",
                  "  meas tran plate_p find v(vip) at=1.4u",
                  "  meas tran plate_n find v(vin) at=1.4u",
                  "  let common = (plate_p + plate_n) / 2",
                  f"  echo \"trial search={index} diff=$mid preset=$preset preset_cmp=$&preset_cmp "
                  "cmp=$&trial_cmp valid=$&trial_valid reset_valid=$&reset_valid supply=$&supply common=$&common\"",
                  "  if trial_cmp > supply / 2",
                  "    set high = $mid",
                  "  else",
                  "    set low = $mid",
                  "  end",
                  "  destroy all",
                  "  let next = $step + 1",
                  "  set step = \"$&next\"",
                  "end"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def thresholds(searches, name="threshold", steps=STEPS, span=RANGE):
    """Thresholds in mV (the differential input vip - vin at which cmp turns to 1), one per search,
    each searched over +-span volts in steps trials."""
    searches = list(searches)
    log = spice.run(deck(searches, steps, span), name)
    trials = trial_lines(log)
    found = []
    for index in range(len(searches)):
        own = [trial for trial in trials if trial.search == index]
        if len(own) != steps:
            raise MeasurementError(f"search {index} printed {len(own)} trials, not {steps}")
        found.append(1e3 * threshold_from_trials(own, searches[index].common_mode))
    return found


def find_threshold(code, half=False, common_mode=0.45, name="threshold", steps=STEPS, span=RANGE):
    return thresholds([Search(code, half, common_mode)], name, steps, span)[0]
