import pytest

from rotsar import calibration_bench as bench

SUPPLY = 1.2
HIGH = 1.19
LOW = 2e-8


def reset_level(level):
    return HIGH if level else LOW


CAL_PERIODS = bench.CAL_DONE / bench.PERIOD


def log(code=35, cal_periods=CAL_PERIODS, half=LOW, short=LOW, done=0.0, sample=None, reset_code=None,
        skip=None, twice=None):
    """Calibration log as ngspice prints it, trim lines read after cal_done, sample's lowest and highest
    level and the trim lines in reset."""
    sample = sample or (reset_level(bench.SAMPLE_RESET),) * 2
    reset_code = bench.TRIM_RESET if reset_code is None else reset_code
    lines = [f"cal_time            =  {cal_periods * bench.PERIOD:.6e}"]
    lines += [f"trim_level{bit}         =  {HIGH if (code >> bit) & 1 else LOW:.6e}" for bit in range(6)]
    lines += [f"half_level          =  {half:.6e}",
              f"short_level         =  {short:.6e}",
              f"supply              =  {SUPPLY:.6e}",
              f"done_peak = {done:.6e}",
              f"sample_reset_low = {sample[0]:.6e}",
              f"sample_reset_high = {sample[1]:.6e}"]
    lines += [f"reset_trim_level{bit}   =  {reset_level((reset_code >> bit) & 1):.6e}" for bit in range(6)]
    if skip:
        lines = [line for line in lines if not line.startswith(skip)]
    if twice:
        lines += [line for line in lines if line.startswith(twice)]
    return "\n".join(lines) + "\n"


# TRIM CODE

def test_trim_code_reads_bit5_first():
    assert bench.trim_code([HIGH, LOW, LOW, LOW, HIGH, HIGH], SUPPLY) == 35
    assert bench.trim_code([HIGH, HIGH, LOW, LOW, LOW, HIGH], SUPPLY) == 49


def test_trim_code_ends():
    assert bench.trim_code([LOW] * 6, SUPPLY) == 0
    assert bench.trim_code([HIGH] * 6, SUPPLY) == 63


@pytest.mark.parametrize("levels, supply", [
    ([HIGH, LOW, 0.6, LOW, HIGH, HIGH], SUPPLY),
    ([HIGH, LOW, LOW, HIGH, HIGH], SUPPLY),
    ([HIGH, LOW, float("nan"), LOW, HIGH, HIGH], SUPPLY),
    ([HIGH, LOW, LOW, LOW, HIGH, HIGH], 0.0),
])
def test_trim_code_refuses_unclear_lines(levels, supply):
    with pytest.raises(bench.ReadError):
        bench.trim_code(levels, supply)


# CALIBRATION LOG

def test_read_calibration():
    assert bench.read_calibration(log(code=35)) == 35
    assert bench.read_calibration(log(code=12)) == 12


@pytest.mark.parametrize("text", [
    log(cal_periods=CAL_PERIODS - 1),
    log(cal_periods=CAL_PERIODS + 1),
    log(half=HIGH),
    log(short=HIGH),
    log(done=HIGH),
    log(skip="trim_level3"),
    log(skip="cal_time"),
    log(twice="supply"),
    log(sample=(reset_level(not bench.SAMPLE_RESET),) * 2),
    log(sample=(LOW, HIGH)),
    log(skip="sample_reset_low"),
    log(reset_code=0),
    log(reset_code=31),
    log(skip="reset_trim_level2"),
    log().replace("trim_level0         =  1.190000e+00", "trim_level0         =  failed"),
    "",
])
def test_read_calibration_refuses_bad_runs(text):
    with pytest.raises(bench.ReadError):
        bench.read_calibration(text)


# FIGURES

def test_figures_take_the_larger_residual_in_both_orders():
    first = bench.figures(0.3, -0.7)
    second = bench.figures(-0.7, 0.3)
    assert first["offset_after_cal_mv"] == pytest.approx(0.7)
    assert second["offset_after_cal_mv"] == pytest.approx(0.7)
    assert first["offset_shift_mv"] == pytest.approx(1.0)
    assert second["offset_shift_mv"] == pytest.approx(1.0)


def test_figures_same_sign_shift():
    assert bench.figures(-1.25, -0.5)["offset_shift_mv"] == pytest.approx(0.75)
    assert bench.figures(-1.25, -0.5)["offset_after_cal_mv"] == pytest.approx(1.25)


# MISMATCH SAMPLE CHECK

NETLIST = """* two levels
.subckt leaf a b avdd avss
Xpair a b avdd avdd sg13_lv_pmos w=1u l=1u ng=1 ; pair
Xload a a avss avss sg13_lv_nmos w=1u
+ l=4u ng=1
Xcap a avss cap_cmim w=2u l=2u
.ends leaf
.subckt parent a b avdd avss
Xfirst a b avdd avss leaf
Xswitch a b avss avss sg13_hv_nmos w=0.3u l=0.45u
Xsecond b a avdd avss
+ leaf
.ends parent
"""


def test_kit_transistors_follow_the_hierarchy_in_order():
    cells = bench.subcircuits(NETLIST)
    assert list(bench.kit_transistors(cells, "xtop", "parent")) == [
        ("xtop.xfirst.xpair", "sg13_lv_pmos"),
        ("xtop.xfirst.xload", "sg13_lv_nmos"),
        ("xtop.xswitch", "sg13_hv_nmos"),
        ("xtop.xsecond.xpair", "sg13_lv_pmos"),
        ("xtop.xsecond.xload", "sg13_lv_nmos"),
    ]


def test_kit_transistors_need_the_cell():
    with pytest.raises(bench.ReadError):
        list(bench.kit_transistors(bench.subcircuits(NETLIST), "xtop", "rotsar_comparator"))


def test_sizes():
    text = ("@n.xbias.xdiode.nsg13_lv_pmos[w] = 1.5995679466e-05\n"
            "@n.xbias.xdiode.nsg13_lv_pmos[l] = 4.0008167938e-06\n")
    assert bench.sizes(text) == {"@n.xbias.xdiode.nsg13_lv_pmos[w]": 1.5995679466e-05,
                                 "@n.xbias.xdiode.nsg13_lv_pmos[l]": 4.0008167938e-06}
    with pytest.raises(bench.ReadError):
        bench.sizes("no sizes here\n")
    with pytest.raises(ValueError):
        bench.sizes("@n.xbias.xdiode.nsg13_lv_pmos[w] = garbled\n")


# HELD INPUT

def test_held_input_alternates_with_the_seed():
    assert bench.held_input("0") == pytest.approx(0.7)
    assert bench.held_input("1") == pytest.approx(-0.7)
    assert bench.held_input("30") == pytest.approx(0.7)


@pytest.mark.parametrize("seed", ["", "seven", "1.5"])
def test_held_input_refuses_a_garbled_seed(seed):
    with pytest.raises(bench.ReadError):
        bench.held_input(seed)


# NEIGHBOUR RECORD

def test_neighbour_figures():
    found = bench.neighbour_figures(below=1.4, found=0.3, above=-0.6, ideal=-0.2)
    assert found["step_below_mv"] == pytest.approx(1.1)
    assert found["step_above_mv"] == pytest.approx(0.9)
    assert found["residual_over_half_step"] == pytest.approx(0.3 / 0.45)
    assert found["drive_shift_mv"] == pytest.approx(0.5)


def test_neighbour_figures_take_the_smaller_step_in_both_orders():
    first = bench.neighbour_figures(below=1.3, found=0.0 - 0.2, above=-1.0, ideal=0.0)
    second = bench.neighbour_figures(below=0.6, found=-0.2, above=-1.7, ideal=0.0)
    assert first["residual_over_half_step"] == pytest.approx(0.2 / 0.4)
    assert second["residual_over_half_step"] == pytest.approx(0.2 / 0.4)


def test_usage():
    assert bench.main(["--wrong"]) == 2


# RESIDUAL SEARCHES

SIZES = "@n.xbias.xdiode.nsg13_lv_pmos[w] = 1.5995679466e-05\n@n.xbias.xdiode.nsg13_lv_pmos[l] = 4.0e-06\n"


def fake_thresholds(results, calls, sizes=SIZES):
    """Stand-in for threshold.thresholds: each call records its name and searches, appends a log with
    the transistor sizes and returns the next result, or raises it."""
    def fake(searches, name, prints=(), logs=None):
        calls.append((name, list(searches), list(prints)))
        if logs is not None:
            logs.append(sizes)
        result = results.pop(0)
        if isinstance(result, Exception):
            raise result
        return result
    return fake


def test_residuals_search_the_shift_about_the_residual(monkeypatch):
    calls = []
    monkeypatch.setattr(bench.threshold, "thresholds", fake_thresholds([[0.53125, 0.59375]], calls))
    monkeypatch.setattr(bench, "size_prints", lambda: ["print sizes"])
    assert bench.residuals(33, SIZES) == [0.53125, 0.59375]
    [(name, searches, prints)] = calls
    assert name == "threshold" and prints == ["print sizes"]
    upper, lower = searches
    assert (upper.code, upper.common_mode, upper.after) == (33, 0.45, None)
    assert (lower.code, lower.common_mode, lower.after) == (33, 0.05, 0)
    assert 2 * upper.span / 2 ** upper.steps == pytest.approx(2 * lower.span / 2 ** lower.steps)


def test_residuals_search_wide_after_a_threshold_outside_its_window(monkeypatch):
    calls = []
    outside = bench.threshold.OutsideRange("threshold outside the searched range")
    monkeypatch.setattr(bench.threshold, "thresholds", fake_thresholds([outside, [2.40625, 2.46875]], calls))
    monkeypatch.setattr(bench, "size_prints", lambda: [])
    assert bench.residuals(33, SIZES) == [2.40625, 2.46875]
    assert [name for name, _, _ in calls] == ["threshold", "threshold_wide"]
    assert all(search.span is None and search.after is None for search in calls[1][1])


def test_residuals_refuse_another_mismatch_sample(monkeypatch):
    calls = []
    other = SIZES.replace("1.5995679466e-05", "1.6e-05")
    monkeypatch.setattr(bench.threshold, "thresholds", fake_thresholds([[0.5, 0.5]], calls, other))
    monkeypatch.setattr(bench, "size_prints", lambda: [])
    with pytest.raises(bench.ReadError):
        bench.residuals(33, SIZES)
