import pytest

from rotsar import spice, threshold
from rotsar.offset_bench import spans
from rotsar.threshold import MeasurementError, Search, Trial

SUPPLY = 1.2


def trial(diff, cmp, search=0, valid=SUPPLY, reset_valid=0.0, common=0.45):
    preset = -0.1 if diff >= 0 else 0.1
    preset_cmp = SUPPLY if preset > 0 else 0.0
    return Trial(search, diff, preset, preset_cmp, SUPPLY if cmp else 0.0, valid, reset_valid, SUPPLY, common)


def search(true_threshold, steps=threshold.STEPS, span=threshold.RANGE):
    """Trials of the deck's binary search against an ideal comparator."""
    low, high, trials = -span, span, []
    for _ in range(steps):
        mid = (low + high) / 2
        above = mid > true_threshold
        trials.append(trial(mid, above))
        low, high = (low, mid) if above else (mid, high)
    return trials


def line(item):
    return (f"trial search={item.search} diff={item.diff:g} preset={item.preset:g} "
            f"preset_cmp={item.preset_cmp:g} cmp={item.cmp:g} valid={item.valid:g} "
            f"reset_valid={item.reset_valid:g} supply={item.supply:g} common={item.common:g}")


# KNOWN ANSWERS

def test_positive_threshold():
    assert threshold.threshold_from_trials(search(3.0e-3)) == pytest.approx(3.0e-3, abs=35e-6)


def test_negative_threshold():
    assert threshold.threshold_from_trials(search(-17.3e-3)) == pytest.approx(-17.3e-3, abs=35e-6)


def test_bracket_midpoint():
    trials = [trial(0.0, True), trial(-0.032, False), trial(-0.016, True), trial(-0.024, False)]
    assert threshold.threshold_from_trials(trials) == pytest.approx(-0.020)


def test_order_of_trials():
    trials = [trial(0.004, True), trial(0.001, False), trial(0.002, True), trial(0.0015, False)]
    expected = (0.0015 + 0.002) / 2
    assert threshold.threshold_from_trials(trials) == pytest.approx(expected)
    assert threshold.threshold_from_trials(trials[::-1]) == pytest.approx(expected)


def test_log_round_trip():
    trials = search(5.5e-3)
    log = "\n".join(["noise before", *map(line, trials), "trial_cmp = 1.2"])
    parsed = threshold.trial_lines(log)
    assert len(parsed) == len(trials)
    assert threshold.threshold_from_trials(parsed) == pytest.approx(5.5e-3, abs=35e-6)


def test_spans():
    assert spans(-0.5, -30.0, 29.0) == pytest.approx((29.5, 29.5))
    assert spans(2.0, -25.0, 35.0) == pytest.approx((27.0, 33.0))


def test_span_the_wrong_way_is_negative():
    up, down = spans(0.0, 25.0, -22.0)
    assert up == pytest.approx(-25.0)
    assert down == pytest.approx(-22.0)


# BROKEN RUNS

def test_no_trials():
    with pytest.raises(MeasurementError):
        threshold.threshold_from_trials([])


def test_missing_decision():
    trials = search(1e-3)
    trials[4] = trial(trials[4].diff, trials[4].cmp > 0, valid=0.0)
    with pytest.raises(MeasurementError, match="no decision"):
        threshold.threshold_from_trials(trials)


def test_valid_left_high_in_reset():
    trials = search(1e-3)
    trials[2] = trial(trials[2].diff, trials[2].cmp > 0, reset_valid=SUPPLY)
    with pytest.raises(MeasurementError, match="reset"):
        threshold.threshold_from_trials(trials)


def test_wrong_preset():
    good = trial(0.01, True)
    bad = Trial(0, 0.01, -0.1, SUPPLY, SUPPLY, SUPPLY, 0.0, SUPPLY, 0.45)
    with pytest.raises(MeasurementError, match="preset"):
        threshold.threshold_from_trials([good, trial(-0.01, False), bad])


def test_wrong_common_mode():
    trials = search(1e-3)
    assert threshold.threshold_from_trials(trials, 0.45) == pytest.approx(1e-3, abs=35e-6)
    with pytest.raises(MeasurementError, match="common mode"):
        threshold.threshold_from_trials(trials, 0.05)


def test_threshold_outside_range():
    with pytest.raises(MeasurementError, match="outside"):
        threshold.threshold_from_trials(search(0.2))


def test_inverted_comparator():
    trials = [trial(0.01, False), trial(-0.01, True)]
    with pytest.raises(MeasurementError):
        threshold.threshold_from_trials(trials)


def test_garbled_line():
    log = line(trial(0.0, True)).replace("cmp=1.2", "cmp=1.2.3")
    with pytest.raises(MeasurementError, match="garbled"):
        threshold.trial_lines(log)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_value_not_finite(word):
    log = line(trial(0.0, True)).replace("cmp=1.2", f"cmp={word}")
    with pytest.raises(MeasurementError, match="not finite"):
        threshold.trial_lines(log)


def test_zero_supply():
    bad = Trial(0, 0.01, -0.1, 0.0, 1.2, 1.2, 0.0, 0.0, 0.45)
    with pytest.raises(MeasurementError, match="supply"):
        threshold.threshold_from_trials([bad])


def test_code_out_of_range():
    with pytest.raises(ValueError):
        threshold.deck([Search(64)])


def test_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        threshold.find_threshold(32)


def test_search_window_about_its_centre(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    text = threshold.deck([Search(63, steps=6, span=0.032, centre=-0.032), Search(0, span=0.032, centre=0.032)])
    assert "let centre = -0.032\nlet low = centre - 0.032\nlet high = centre + 0.032\n" in text
    assert "let centre = 0.032\nlet low = centre - 0.032\nlet high = centre + 0.032\n" in text


def test_following_window_rounds_the_earlier_threshold_to_its_grid(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    text = threshold.deck([Search(32, steps=7, span=0.008), Search(63, steps=4, span=0.008, centre=-0.031, after=0)])
    assert "let threshold0 = ($low + $high) / 2" in text
    assert "let centre = 0.001 * floor(threshold0 / 0.001 + 0.5) + -0.031\n" in text
    assert text.index("let threshold0") < text.index("floor(threshold0")


@pytest.mark.parametrize("after", [1, 2, -1])
def test_a_window_follows_only_an_earlier_search(monkeypatch, after):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(ValueError):
        threshold.deck([Search(32), Search(63, after=after)])


def test_print_lines_follow_the_first_operating_point(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    text = threshold.deck([Search(32)], prints=["print @n.xbias.x1.nsg13_lv_pmos[w]"])
    assert "\nop\nprint @n.xbias.x1.nsg13_lv_pmos[w]\n" in text


def grid(search, steps):
    return 2 * (search.span or threshold.RANGE) / 2 ** (search.steps or steps)


def test_first_windows_keep_the_wide_resolution():
    from rotsar import offset_bench

    for first, wide in zip(offset_bench.FIRST, offset_bench.WIDE):
        assert first.code == wide.code
        assert grid(first, offset_bench.STEPS) == pytest.approx(grid(wide, offset_bench.STEPS))
        assert (first.steps or offset_bench.STEPS) < (wide.steps or offset_bench.STEPS)


@pytest.mark.parametrize("bench", ["offset_bench", "model_bench", "calibration_bench"])
def test_windows_end_on_the_wide_grid(bench):
    # A window whose ends sit on the grid that the wide search visits finds the same threshold.
    import importlib
    from rotsar import calibration_bench, model_bench, offset_bench
    module = importlib.import_module(f"rotsar.{bench}")
    if module is offset_bench:
        pairs = list(zip(offset_bench.FIRST, offset_bench.WIDE))
        steps = offset_bench.STEPS
    elif module is model_bench:
        pairs = list(zip(model_bench.OFFSET_SEARCHES, model_bench.WIDE_SEARCHES))
        steps = 10
    else:
        first = [Search(32, False, 0.45, calibration_bench.SEARCH_STEPS, calibration_bench.SEARCH_SPAN),
                 Search(32, False, 0.05, calibration_bench.SHIFT_STEPS, calibration_bench.SHIFT_SPAN, after=0)]
        pairs = [(search, Search(32)) for search in first]
        steps = threshold.STEPS
    for window, wide in pairs:
        step = grid(wide, steps)
        assert grid(window, steps) == pytest.approx(step)
        for end in (window.centre - window.span, window.centre + window.span):
            assert end / step == pytest.approx(round(end / step), abs=1e-9)


def test_offset_bench_searches_wide_after_a_threshold_outside_its_window(monkeypatch, capsys):
    from rotsar import offset_bench
    calls = []

    def fake(searches, name, steps):
        calls.append(name)
        if name == "offset":
            raise threshold.OutsideRange("threshold outside the searched range")
        return [0.5, 0.4, 0.6]  # a trim that barely moves the threshold

    monkeypatch.setattr(threshold, "thresholds", fake)
    assert offset_bench.main() == 0
    assert calls == ["offset", "offset_wide"]
    out = capsys.readouterr().out
    assert "trim_span_up_mv = 0.1000" in out and "trim_span_down_mv = 0.1000" in out


def test_no_decision_at_the_threshold_is_the_threshold():
    # The last trial of a search lands within the comparator's undecided zone: the bracket of the
    # decided trials still gives the threshold.
    trials = search(1.03e-3)
    last = trials[-1]
    trials[-1] = trial(last.diff, False, valid=0.0)
    decided_below = max(item.diff for item in trials[:-1] if item.cmp == 0.0)
    decided_above = min(item.diff for item in trials[:-1] if item.cmp > 0)
    assert decided_below < last.diff < decided_above
    assert threshold.threshold_from_trials(trials) == pytest.approx((decided_below + decided_above) / 2)


def test_two_trials_without_decision_fail():
    trials = search(1.03e-3)
    trials[-1] = trial(trials[-1].diff, False, valid=0.0)
    trials[-2] = trial(trials[-2].diff, False, valid=0.0)
    with pytest.raises(MeasurementError, match="no decision"):
        threshold.threshold_from_trials(trials)


def test_a_comparator_that_never_decides_fails():
    trials = [trial(item.diff, False, valid=0.0) for item in search(1.03e-3)]
    with pytest.raises(MeasurementError, match="no decision"):
        threshold.threshold_from_trials(trials)


def test_undecided_trial_still_needs_a_preset_of_the_right_sign():
    trials = search(1.03e-3)
    last = trials[-1]
    trials[-1] = Trial(0, last.diff, last.preset, SUPPLY if last.preset < 0 else 0.0, 0.0, 0.0, 0.0, SUPPLY, 0.45)
    with pytest.raises(MeasurementError, match="preset"):
        threshold.threshold_from_trials(trials)

