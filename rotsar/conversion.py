import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rotsar.sequence import SAMPLE_RESET, TRIM_RESET

BITS = [f"code{bit}" for bit in range(9, -1, -1)]
TRIMS = [f"trim{bit}" for bit in range(5, -1, -1)]
COLUMNS = ["time", "sample", "rst_n", "done", "cal_done", *BITS, *TRIMS, "level", "dvdd", "p_analog"]
CONVERSIONS = 8
PERIOD = 1 / 600e3
NOMINAL_GAIN = 1024 / 1.6   # codes per volt at +-0.8 V of full scale
GAIN_TOLERANCE = 0.1
CENTRE = 511.5              # code centre line at zero input, 511/512 transition at zero
MIDDLE_TRIM = 32

# Threshold move per trim code, from the trim span rows (29.1 to 30.1 mV over 31 or 32 codes at tt).
# A HIGH trim bit lowers the threshold, so the search ends above 32 for a positive offset.
TRIM_STEP_MV = {"tt": 0.95}


class MeasurementError(RuntimeError):
    pass


@dataclass
class Result:
    levels: list
    codes: list
    errors: list
    code_error_lsb: float
    gain: float
    full_scale_v: float
    trim_code: int
    analog_power_uw: float


def read(path):
    """The columns written by the deck's wrdata, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if names != COLUMNS:
        raise MeasurementError(f"{path}: columns {names} are not {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from error
        if len(row) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(row)} values, expected {len(COLUMNS)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def logic(wave, supply):
    """0 or 1 for each point; a level between 30% and 70% of the supply is unknown (-1)."""
    state = np.full(len(wave), -1)
    state[wave < 0.3 * supply] = 0
    state[wave > 0.7 * supply] = 1
    return state


def rising(time, state):
    """Times where a logic state goes from 0 to 1, halfway between the two points."""
    index = np.flatnonzero((state[:-1] == 0) & (state[1:] == 1) | (state[:-1] == -1) & (state[1:] == 1))
    return [(time[i] + time[i + 1]) / 2 for i in index]


def falling(time, state):
    index = np.flatnonzero((state[:-1] == 1) & (state[1:] != 1))
    return [(time[i] + time[i + 1]) / 2 for i in index]


def at(time, wave, when):
    return float(np.interp(when, time, wave))


def word(wave, names, when, supply):
    """Binary word of the named lines at one time, first name most significant."""
    value = 0
    for name in names:
        bit = logic(np.array([at(wave["time"], wave[name], when)]), supply)[0]
        if bit < 0:
            raise MeasurementError(f"{name} is unknown at {when * 1e6:.3f} us")
        value = 2 * value + int(bit)
    return value


def fit_gain(levels, codes):
    """Codes per volt from the lowest and the highest level; offset is left in."""
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    if levels[high] == levels[low]:
        raise MeasurementError("the end levels are equal, so no gain can be fitted")
    gain = (codes[high] - codes[low]) / (levels[high] - levels[low])
    if not gain > 0:
        raise MeasurementError(f"slope of {gain:.1f} codes/V is not positive")
    if abs(gain / NOMINAL_GAIN - 1) > GAIN_TOLERANCE:
        raise MeasurementError(f"slope of {gain:.1f} codes/V is more than {GAIN_TOLERANCE:.0%} "
                               f"from the nominal {NOMINAL_GAIN:.1f} codes/V")
    return gain


def code_errors(levels, codes, gain):
    """Code minus the line through code centres, 511.5 + gain * level, in LSB."""
    return [code - (CENTRE + gain * level) for level, code in zip(levels, codes)]


def offset_estimate_mv(trim_code, corner):
    """Comparator offset before trim implied by the code the search left, to within one trim step."""
    if corner not in TRIM_STEP_MV:
        return None
    return (trim_code - MIDDLE_TRIM) * TRIM_STEP_MV[corner]


def average_power(time, power, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    return float(np.trapezoid(values, points) / (stop - start))


def measure(wave):
    time = wave["time"]
    supply = float(np.median(wave["dvdd"]))
    if supply <= 0:
        raise MeasurementError("dvdd is not positive")

    # SAMPLE IN RESET
    # From power-up the engine's outputs hold their reset levels, not the bridges' initial level.
    held = (logic(wave["rst_n"], supply) == 0) & (wave["dvdd"] > 0.9 * supply)
    if not np.any(held):
        raise MeasurementError("reset is never held with dvdd up")
    if np.any(logic(wave["sample"][held], supply) != SAMPLE_RESET):
        raise MeasurementError(f"sample leaves its reset level {SAMPLE_RESET} while reset is held")
    reset_trim = word(wave, TRIMS, time[held][-1], supply)
    if reset_trim != TRIM_RESET:
        raise MeasurementError(f"trim code {reset_trim} while reset is held, not its reset code {TRIM_RESET}")

    cal_done = logic(wave["cal_done"], supply)
    done = logic(wave["done"], supply)
    calibrated = rising(time, cal_done)
    if not calibrated:
        raise MeasurementError("cal_done never rises")
    start = calibrated[0]
    early = [edge for edge in rising(time, done) if edge < start]
    if early:
        raise MeasurementError(f"done rises at {early[0] * 1e6:.3f} us, before cal_done")
    if np.any(cal_done[time > start] != 1):
        raise MeasurementError("cal_done falls or goes unknown after it rose")
    strobes = rising(time, done)
    ends = falling(time, done)
    if len(strobes) < CONVERSIONS:
        raise MeasurementError(f"{len(strobes)} done pulses follow cal_done, {CONVERSIONS} needed")
    strobes = strobes[:CONVERSIONS]

    # TRIM LEFT BY THE SEARCH
    # Read half a period after cal_done, once the lines have settled.
    trim = word(wave, TRIMS, start + PERIOD / 2, supply)

    # CODES AND THEIR LEVELS
    holds = falling(time, logic(wave["sample"], supply))
    levels, codes = [], []
    for number, edge in enumerate(strobes):
        after = [end for end in ends if end > edge]
        if not after:
            raise MeasurementError(f"done pulse {number + 1} never ends")
        try:
            code = word(wave, BITS, (edge + after[0]) / 2, supply)
        except MeasurementError as error:
            raise MeasurementError(f"{error} (done pulse {number + 1})") from error
        opened = [hold for hold in holds if hold < edge]
        if not opened or (number and opened[-1] < strobes[number - 1]):
            raise MeasurementError(f"no sampling edge precedes done pulse {number + 1}")
        levels.append(at(time, wave["level"], opened[-1]))
        codes.append(code)

    gain = fit_gain(levels, codes)
    errors = code_errors(levels, codes, gain)
    power = average_power(time, wave["p_analog"], strobes[0], strobes[-1])
    return Result(levels, codes, errors, max(abs(error) for error in errors), gain, 512 / gain, trim,
                  power * 1e6)


def report(result, corner):
    """Print the codes and the figures of one run."""
    for level, code, error in zip(result.levels, result.codes, result.errors):
        print(f"level {level:+.6f} V gives code {code} ({error:+.2f} LSB from the line through code centres)")
    print(f"gain_codes_per_v = {result.gain:.2f}")
    print(f"full_scale_v = {result.full_scale_v:.4f}")
    print(f"trim_code = {result.trim_code}")
    offset = offset_estimate_mv(result.trim_code, corner)
    if offset is None:
        print(f"offset before trim not estimated: no trim step known at corner '{corner}'")
    else:
        print(f"offset_before_trim_estimate_mv = {offset:.2f}")
    print(f"code_error_lsb = {result.code_error_lsb:.4f}")
    print(f"analog_power_uw = {result.analog_power_uw:.4f}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m rotsar.conversion FILE", file=sys.stderr)
        return 2
    try:
        result = measure(read(arguments[0]))
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    report(result, os.environ.get("SIGNOFF_CORNER", ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
