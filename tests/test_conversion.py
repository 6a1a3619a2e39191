import math
import re
from pathlib import Path

import numpy as np
import pytest

from rotsar import conversion, sequence

PERIOD = 1.0 / 600e3
SUPPLY = 1.2
DECK = Path(__file__).resolve().parents[1] / "benches" / "conversion.sp"
MEASURED_FULL_SCALE = 0.7640   # full_scale_v of the conversion deck at tt
MEASURED_GAIN = 512 / MEASURED_FULL_SCALE


def deck_levels():
    """The DC levels of the conversion deck, in the order it applies them."""
    text = DECK.read_text().replace("\n+", " ")
    found = re.search(r"^Vlevel\s+\S+\s+\S+\s+PWL\(([^)]*)\)", text, re.M | re.I)
    assert found, "no Vlevel PWL in the conversion deck"
    values = [float(word) for word in found.group(1).split()[1::2]]
    return [value for index, value in enumerate(values) if index == 0 or value != values[index - 1]]


LEVELS = deck_levels()


def converter(level, gain=MEASURED_GAIN, offset=0.0):
    """A floor converter with its 511/512 transition at -offset LSB."""
    return min(1023, max(0, math.floor(512 + offset + gain * level)))


def perfect(levels=LEVELS, **options):
    return [converter(level, **options) for level in levels]


def waveform(codes, levels=LEVELS, trim=32, early_done=False, power_before=50e-6, power_during=2e-6):
    """A run as the deck writes it: reset held for 3 cycles, cal_done at 30 cycles, then a conversion
    every 12 cycles."""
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
    wave["rst_n"][cycle >= 3] = SUPPLY
    wave["sample"][(cycle < 3) & bool(sequence.SAMPLE_RESET) | (cycle >= 3) & (cycle < 12)
                   | (cycle >= 30) & ((phase == 11) | (phase == 0))] = SUPPLY
    for bit in range(6):
        wave[f"trim{bit}"][cycle < 3] = SUPPLY * ((sequence.TRIM_RESET >> bit) & 1)
        wave[f"trim{bit}"][cycle >= 20] = SUPPLY * ((trim >> bit) & 1)
    for index, code in enumerate(codes):
        # sampling opens at the start of cycle begin, the next level arrives half a cycle later
        begin = 30 + 12 * index + 1
        wave["level"][time >= (begin + 0.5) * PERIOD] = levels[min(index + 1, len(levels) - 1)]
        wave["done"][cycle == begin + 10] = SUPPLY
        for bit in range(10):
            wave[f"code{bit}"][cycle >= begin + 10] = SUPPLY * ((code >> bit) & 1)
    if early_done:
        wave["done"][cycle == 20] = SUPPLY
    return wave


def write(path, wave):
    lines = [" ".join(name if name in ("time", "p_analog") else f"v({name})" for name in conversion.COLUMNS)]
    lines += [" ".join(f"{wave[name][i]:.9e}" for name in conversion.COLUMNS) for i in range(len(wave["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def placed(full_scale):
    """End levels, then pairs half an LSB either side of the quarter and mid transitions."""
    quarter, half = full_scale / 2, full_scale / 1024
    return [-0.72, -quarter - half, -quarter + half, -half, half, quarter - half, quarter + half, 0.72]


# LEVELS OF THE DECK

def test_deck_levels_straddle_the_transitions_at_the_measured_gain():
    assert LEVELS == pytest.approx(placed(MEASURED_FULL_SCALE), abs=1e-6)
    codes = perfect()
    pairs = [(codes[index], codes[index + 1]) for index in (1, 3, 5)]
    assert pairs == [(255, 256), (511, 512), (767, 768)]
    assert max(abs(level) for level in LEVELS) <= 0.9 * 0.8


# CODE ERROR

@pytest.mark.parametrize("full_scale", [0.95 * 0.8, MEASURED_FULL_SCALE])
def test_perfect_converter_reads_half_lsb_or_less(full_scale):
    levels = placed(full_scale)
    codes = perfect(levels, gain=512 / full_scale)
    result = conversion.measure(waveform(codes, levels))
    assert result.codes == codes
    assert result.levels == pytest.approx(levels)
    assert result.code_error_lsb <= 0.5
    assert result.full_scale_v == pytest.approx(full_scale, rel=2e-3)


@pytest.mark.parametrize("offset", [20, -20])
def test_offset_counts(offset):
    result = conversion.measure(waveform(perfect(offset=offset)))
    assert result.code_error_lsb == pytest.approx(20, abs=0.6)


@pytest.mark.parametrize("code", [0, 512, 1023])
def test_stuck_codes_fail(code):
    with pytest.raises(conversion.MeasurementError, match="not positive"):
        conversion.measure(waveform([code] * len(LEVELS)))


def test_inverted_codes_fail():
    with pytest.raises(conversion.MeasurementError, match="not positive"):
        conversion.measure(waveform([1023 - code for code in perfect()]))


@pytest.mark.parametrize("factor", [0.5, 0.88, 1.12])
def test_gain_far_from_nominal_fails(factor):
    codes = perfect(gain=factor * conversion.NOMINAL_GAIN)
    with pytest.raises(conversion.MeasurementError, match="from the nominal"):
        conversion.measure(waveform(codes))


def test_gain_within_tolerance_is_fitted_out():
    result = conversion.measure(waveform(perfect(gain=1.08 * conversion.NOMINAL_GAIN)))
    assert result.gain == pytest.approx(1.08 * conversion.NOMINAL_GAIN, rel=2e-3)
    assert result.code_error_lsb < 1


def test_one_code_off_by_three():
    for step in (3, -3):
        codes = perfect()
        codes[3] += step
        assert conversion.measure(waveform(codes)).code_error_lsb == pytest.approx(3, abs=0.3)


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_is_picked_in_both_orders(first, second):
    codes = perfect()
    codes[2] += first
    codes[5] += second
    assert conversion.measure(waveform(codes)).code_error_lsb == pytest.approx(3, abs=0.3)


# TRIM CODE AND OFFSET BEFORE TRIM

@pytest.mark.parametrize("trim", [40, 24, 1])
def test_trim_code_is_read_after_cal_done(trim):
    assert conversion.measure(waveform(perfect(), trim=trim)).trim_code == trim


def test_offset_estimate_sign_and_step():
    assert conversion.offset_estimate_mv(40, "tt") == pytest.approx(7.6)
    assert conversion.offset_estimate_mv(24, "tt") == pytest.approx(-7.6)
    assert conversion.offset_estimate_mv(32, "tt") == 0
    assert conversion.offset_estimate_mv(40, "nocorner") is None


def test_unknown_trim_line_fails():
    wave = waveform(perfect())
    wave["trim2"][:] = SUPPLY / 2
    with pytest.raises(conversion.MeasurementError, match="trim2 is unknown"):
        conversion.measure(wave)


# POWER

def test_power_counts_whole_conversions_after_cal_done():
    result = conversion.measure(waveform(perfect(), power_during=2e-6))
    assert result.analog_power_uw == pytest.approx(2.0, rel=1e-6)
    result = conversion.measure(waveform(perfect(), power_during=1e-6))
    assert result.analog_power_uw == pytest.approx(1.0, rel=1e-6)


# BROKEN RUNS

def test_unknown_bit_fails():
    wave = waveform(perfect())
    wave["code4"][len(wave["time"]) // 2:] = SUPPLY / 2
    with pytest.raises(conversion.MeasurementError, match="unknown"):
        conversion.measure(wave)


def test_too_few_done_pulses_fail():
    with pytest.raises(conversion.MeasurementError, match="done pulses"):
        conversion.measure(waveform(perfect()[:7]))


def test_done_before_cal_done_fails():
    with pytest.raises(conversion.MeasurementError, match="before cal_done"):
        conversion.measure(waveform(perfect(), early_done=True))


# FILES

def test_file_round_trip(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    path = write(tmp_path / "conversion.txt", waveform(perfect(), trim=35))
    assert conversion.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "trim_code = 35\n" in printed
    assert "offset_before_trim_estimate_mv = 2.85\n" in printed
    assert re.search(r"^full_scale_v = 0\.7[56]\d*$", printed, re.M)
    assert re.search(r"^code_error_lsb = 0\.[0-4]\d*$", printed, re.M)


def test_bad_slope_exits_non_zero(tmp_path, capsys):
    path = write(tmp_path / "conversion.txt", waveform([1023 - code for code in perfect()]))
    assert conversion.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "code_error_lsb" not in captured.out
    assert "not positive" in captured.err


def test_missing_file_fails(tmp_path):
    assert conversion.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "conversion.txt", waveform(perfect()))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(conversion.MeasurementError, match="not a row of numbers"):
        conversion.measure(conversion.read(path))


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "conversion.txt", waveform(perfect()))
    text = path.read_text().replace("p_analog", "power", 1)
    path.write_text(text)
    with pytest.raises(conversion.MeasurementError, match="columns"):
        conversion.read(path)


def test_sample_off_its_reset_level_in_reset_fails():
    wave = waveform(perfect())
    wave["sample"][wave["time"] < 2 * PERIOD] = SUPPLY * (1 - sequence.SAMPLE_RESET)
    with pytest.raises(conversion.MeasurementError, match="reset level"):
        conversion.measure(wave)


def test_reset_never_held_fails():
    wave = waveform(perfect())
    wave["rst_n"][:] = SUPPLY
    with pytest.raises(conversion.MeasurementError, match="never held"):
        conversion.measure(wave)


def test_trim_lines_off_their_reset_code_in_reset_fail():
    wave = waveform(perfect())
    wave["trim5"][wave["time"] < 3 * PERIOD] = 0.0
    with pytest.raises(conversion.MeasurementError, match="reset code"):
        conversion.measure(wave)
