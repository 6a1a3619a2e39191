import numpy as np
import pytest

from rotsar import conversion

PERIOD = 1.0 / 600e3
SUPPLY = 1.2
CODES = [51, 255, 257, 511, 513, 767, 769, 973]
LEVELS = [(code - 512) * 1.6 / 1024 for code in CODES]


def ideal(level):
    return int(round(512 + level / 1.6 * 1024))


def waveform(codes, levels=LEVELS, early_done=False, power_before=50e-6, power_during=2e-6, cut=0):
    """A run as the deck writes it: cal_done at 30 cycles, then a conversion every 12 cycles."""
    step = PERIOD / 4
    time = np.arange(0, (32 + 12 * (len(codes) + 1)) * PERIOD, step)
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    wave = {name: np.zeros(len(time)) for name in conversion.COLUMNS}
    wave["time"] = time
    wave["dvdd"][:] = SUPPLY
    wave["cal_done"][cycle >= 30] = SUPPLY
    wave["level"][:] = levels[0]
    wave["p_analog"][:] = np.where(cycle >= 30, power_during, power_before)
    phase = (cycle - 30) % 12
    number = (cycle - 30) // 12
    wave["sample"][(cycle < 12) | (cycle >= 30) & ((phase == 11) | (phase == 0))] = SUPPLY
    for index, code in enumerate(codes):
        # conversion index samples during cycles 30 + 12 index - 1 .. 30 + 12 index, ends with done in its cycle 11
        begin = 30 + 12 * index + 1
        wave["level"][time >= (begin + 0.5) * PERIOD] = levels[index + 1] if index + 1 < len(levels) else levels[-1]
        pulse = (cycle == begin + 10)
        wave["done"][pulse] = SUPPLY
        held = (cycle >= begin + 10)
        for bit in range(10):
            wave[f"code{bit}"][held] = SUPPLY * ((code >> bit) & 1)
    if early_done:
        wave["done"][cycle == 20] = SUPPLY
    if cut:
        for name in wave:
            wave[name] = wave[name][: -cut]
    return wave


def write(path, wave):
    lines = [" ".join(name if name in ("time", "p_analog") else f"v({name})" for name in conversion.COLUMNS)]
    lines += [" ".join(f"{wave[name][i]:.9e}" for name in conversion.COLUMNS) for i in range(len(wave["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_straight_line_gives_no_error():
    result = conversion.measure(waveform([ideal(level) for level in LEVELS]))
    assert result.codes == [ideal(level) for level in LEVELS]
    assert result.code_error_lsb == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_three():
    codes = [ideal(level) for level in LEVELS]
    codes[3] += 3
    assert conversion.measure(waveform(codes)).code_error_lsb == pytest.approx(3, abs=0.02)
    codes[3] -= 6
    assert conversion.measure(waveform(codes)).code_error_lsb == pytest.approx(3, abs=0.02)


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_is_picked_in_both_orders(first, second):
    codes = [ideal(level) for level in LEVELS]
    codes[2] += first
    codes[5] += second
    assert conversion.measure(waveform(codes)).code_error_lsb == pytest.approx(3, abs=0.02)


def test_gain_error_is_fitted_out():
    codes = [int(round(512 + 0.9 * level / 1.6 * 1024)) for level in LEVELS]
    assert conversion.measure(waveform(codes)).code_error_lsb < 0.6


def test_level_is_the_one_held_at_sampling():
    """The input moves to the next level just after sampling opens, so a level read at done would be wrong."""
    result = conversion.measure(waveform([ideal(level) for level in LEVELS]))
    assert result.levels == pytest.approx(LEVELS)


def test_power_counts_whole_conversions_after_cal_done():
    result = conversion.measure(waveform([ideal(level) for level in LEVELS], power_during=2e-6))
    assert result.analog_power_uw == pytest.approx(2.0, rel=1e-6)
    result = conversion.measure(waveform([ideal(level) for level in LEVELS], power_during=1e-6))
    assert result.analog_power_uw == pytest.approx(1.0, rel=1e-6)


def test_unknown_bit_fails():
    wave = waveform([ideal(level) for level in LEVELS])
    wave["code4"][len(wave["time"]) // 2:] = SUPPLY / 2
    with pytest.raises(conversion.MeasurementError, match="unknown"):
        conversion.measure(wave)


def test_too_few_done_pulses_fail():
    with pytest.raises(conversion.MeasurementError, match="done pulses"):
        conversion.measure(waveform([ideal(level) for level in LEVELS[:7]]))


def test_done_before_cal_done_fails():
    with pytest.raises(conversion.MeasurementError, match="before cal_done"):
        conversion.measure(waveform([ideal(level) for level in LEVELS], early_done=True))


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "conversion.txt", waveform([ideal(level) for level in LEVELS]))
    assert conversion.main([str(path)]) == 0


def test_missing_file_fails(tmp_path):
    assert conversion.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "conversion.txt", waveform([ideal(level) for level in LEVELS]))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(conversion.MeasurementError, match="not a row of numbers"):
        conversion.measure(conversion.read(path))


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "conversion.txt", waveform([ideal(level) for level in LEVELS]))
    text = path.read_text().replace("p_analog", "power", 1)
    path.write_text(text)
    with pytest.raises(conversion.MeasurementError, match="columns"):
        conversion.read(path)
