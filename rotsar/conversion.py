import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = [f"code{bit}" for bit in range(9, -1, -1)]
COLUMNS = ["time", "sample", "done", "cal_done", *BITS, "level", "dvdd", "p_analog"]
CONVERSIONS = 8


class MeasurementError(RuntimeError):
    pass


@dataclass
class Result:
    levels: list
    codes: list
    errors: list
    code_error_lsb: float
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


def endpoint_errors(levels, codes):
    """Code minus the straight line through the lowest and highest level, in LSB."""
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    if levels[high] == levels[low]:
        raise MeasurementError("the end levels are equal, so no gain can be fitted")
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    return [code - (codes[low] + slope * (level - levels[low])) for level, code in zip(levels, codes)]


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

    # CODES AND THEIR LEVELS
    holds = falling(time, logic(wave["sample"], supply))
    levels, codes = [], []
    for number, edge in enumerate(strobes):
        after = [end for end in ends if end > edge]
        if not after:
            raise MeasurementError(f"done pulse {number + 1} never ends")
        middle = (edge + after[0]) / 2
        word = 0
        for name in BITS:
            bit = logic(np.array([at(time, wave[name], middle)]), supply)[0]
            if bit < 0:
                raise MeasurementError(f"{name} is unknown at done pulse {number + 1} ({middle * 1e6:.3f} us)")
            word = 2 * word + int(bit)
        opened = [hold for hold in holds if hold < edge]
        if not opened or (number and opened[-1] < strobes[number - 1]):
            raise MeasurementError(f"no sampling edge precedes done pulse {number + 1}")
        levels.append(at(time, wave["level"], opened[-1]))
        codes.append(word)

    errors = endpoint_errors(levels, codes)
    power = average_power(time, wave["p_analog"], strobes[0], strobes[-1])
    return Result(levels, codes, errors, max(abs(error) for error in errors), power * 1e6)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m rotsar.conversion FILE", file=sys.stderr)
        return 2
    try:
        result = measure(read(arguments[0]))
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for level, code, error in zip(result.levels, result.codes, result.errors):
        print(f"level {level:+.5f} V gives code {code} ({error:+.2f} LSB from the endpoint line)")
    print(f"code_error_lsb = {result.code_error_lsb:.4f}")
    print(f"analog_power_uw = {result.analog_power_uw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
