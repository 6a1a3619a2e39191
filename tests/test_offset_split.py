import numpy as np
import pytest

from rotsar import offset_split
from rotsar.mismatch_fit import FitError

CELL = """.subckt rotsar_example inp inn out avdd avss
* PAIR
Xin_p out inp top avdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u ; note
Xcap out avss cap_cmim w=10u l=10u
Xwire out avss cparasitic c=2f
.ends rotsar_example
"""


# SCRATCH CELLS

def test_quiet_keeps_the_draws():
    lines = offset_split.quiet(CELL).splitlines()
    assert lines[2] == "Xin_p out inp top avdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u mm_ok=0"
    assert lines[3] == "Xin_p_draw avss avss avss avss sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u"
    assert lines[4].endswith("mm_ok=0")
    assert lines[5] == "Xcap_draw avss avss cap_cmim w=10u l=10u"
    assert lines[6] == "Xwire out avss cparasitic c=2f"


def test_detach():
    lines = offset_split.detach(CELL).splitlines()
    assert lines[2] == "Xin_p avss avss avss avss sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u"
    assert lines[3] == "Xcap out avss cap_cmim w=10u l=10u"


def test_thevenin_signs():
    text = offset_split.thevenin(".subckt p vip vin outp outn avss\n.ends p\n", (0.31, 0.33), 1.4, 1e5)
    assert "Bthevenin_p thevenin_p avss v = 0.31 + 0.7 * (v(vip) - v(vin))" in text
    assert "Bthevenin_n thevenin_n avss v = 0.33 - 0.7 * (v(vip) - v(vin))" in text
    assert "Rthevenin_p thevenin_p outp 100000" in text
    assert text.rstrip().endswith(".ends p")


def test_continuation_refused():
    with pytest.raises(FitError):
        offset_split.quiet(".subckt a b\nXa b c\n+ d sg13_lv_nmos w=1u l=1u\n.ends a\n")


def test_unknown_variant():
    with pytest.raises(FitError):
        offset_split.variant_netlist("nokit", None)


# DRAWS

def test_draws_match():
    reference = {"xbias.xdiode": 1e-4, "xcomparator.xlatch.xin_p": 2e-4, "xcomparator.xpreamp.xin_p": -3e-4}
    own = {"xbias.xdiode": 0.0, "xcomparator.xlatch.xin_p": 2e-4, "xcomparator.xpreamp.xin_p": 0.0,
           "xcomparator.xpreamp.xin_p_draw": -3e-4}
    assert offset_split.check_draws(reference, own, "latch") == 1


def test_draws_shifted():
    reference = {"xcomparator.xlatch.xin_p": 2e-4, "xcomparator.xlatch.xin_n": 5e-4}
    with pytest.raises(FitError, match="drew"):
        offset_split.check_draws(reference, {"xcomparator.xlatch.xin_p": 5e-4,
                                             "xcomparator.xlatch.xin_n": 2e-4}, "latch")


def test_latch_without_mismatch():
    reference = {"xcomparator.xlatch.xin_p": 2e-4, "xcomparator.xpreamp.xin_p": 1e-4}
    own = {"xcomparator.xlatch.xin_p": 0.0, "xcomparator.xpreamp.xin_p": 1e-4}
    with pytest.raises(FitError, match="no mismatch"):
        offset_split.check_draws(reference, own, "latch")
    assert offset_split.check_draws(reference, own, "outside") == 1


def test_no_draws_printed():
    with pytest.raises(FitError):
        offset_split.drawn("op done\n")


# STATISTICS

def test_interval_of_the_ci_run():
    # 1.40 mV from 30 samples has the interval 1.11 to 1.88 mV.
    values = np.random.default_rng(3).standard_normal(30)
    values = 1.40 * (values - values.mean()) / values.std(ddof=1)
    sigma, low, high = offset_split.sigma_interval(values)
    assert sigma == pytest.approx(1.40)
    assert low == pytest.approx(1.115, abs=0.005)
    assert high == pytest.approx(1.881, abs=0.005)


def test_interval_refuses():
    with pytest.raises(FitError):
        offset_split.sigma_interval([1.0, 2.0])
    with pytest.raises(FitError):
        offset_split.sigma_interval([1.0, float("nan"), 2.0, 3.0])


def test_slope():
    reference = np.array([1.0, -2.0, 0.5, 3.0, -1.5])
    gradient, correlation = offset_split.slope(reference, 0.5 * reference + 7)
    assert gradient == pytest.approx(0.5)
    assert correlation == pytest.approx(1.0)
    gradient, correlation = offset_split.slope(reference, -2 * reference)
    assert gradient == pytest.approx(-2.0)
    assert correlation == pytest.approx(-1.0)


def test_slope_refuses():
    with pytest.raises(FitError):
        offset_split.slope([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(FitError):
        offset_split.slope([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


# PAIRS AND SENSITIVITY

def test_regression_known_answer():
    rng = np.random.default_rng(5)
    columns = rng.standard_normal((40, 2))
    offsets = 2.0 * columns[:, 0] - 0.5 * columns[:, 1] + 0.3
    coefficients, residual = offset_split.regression(offsets, columns)
    assert coefficients == pytest.approx([2.0, -0.5])
    assert residual == pytest.approx(0.0, abs=1e-9)
    swapped, _ = offset_split.regression(offsets, columns[:, ::-1])
    assert swapped == pytest.approx([-0.5, 2.0])


def test_regression_too_few():
    with pytest.raises(FitError):
        offset_split.regression([1.0, 2.0, 3.0, 4.0], np.ones((4, 3)))


def test_pair_differences():
    row = {"xcomparator.xpreamp.xin_p": 1e-3, "xcomparator.xpreamp.xin_n": -2e-3}
    assert offset_split.pair_differences([row], ["input pair"])[0, 0] == pytest.approx(3.0)
    with pytest.raises(FitError):
        offset_split.pair_differences([row], ["loads"])


def test_shifted():
    text = offset_split.shifted(".control\nset num_threads=1\nop\n", "xcomparator.xlatch.xin_p", "sg13_lv_pmos", 0.005)
    assert "set num_threads=1\nalter @n.xcomparator.xlatch.xin_p.nsg13_lv_pmos[delvto] = 0.005\nop" in text
    with pytest.raises(FitError):
        offset_split.shifted(".control\nop\n", "x", "sg13_lv_pmos", 0.005)


def test_contributions():
    coefficients = {"avt_pmos_mv_um": 4.0, "avt_nmos_mv_um": 8.0}
    moves = {"a": 2.5, "b": -5.0}  # mV for a 5 mV raise
    areas = {"a": 2.0, "b": 8.0}
    models = {"a": "sg13_lv_pmos", "b": "sg13_lv_nmos"}
    found = offset_split.contributions(moves, areas, models, coefficients)
    assert found["a"] == pytest.approx(0.5 * 4.0 / 2)
    assert found["b"] == pytest.approx(-1.0 * 8.0 / 4)


def test_sensitivity_sums():
    coefficients = {"avt_pmos_mv_um": 2 ** 0.5, "avt_nmos_mv_um": 2 ** 0.5}
    moves = {"xcomparator.xlatch.xin_p": 15.0, "xcomparator.xpreamp.xin_p": 20.0}
    areas = dict.fromkeys(moves, 1.0)
    models = dict.fromkeys(moves, "sg13_lv_pmos")
    lines = offset_split.sensitivity_lines(moves, areas, models, {"kit": coefficients})
    sums = {line.split()[0]: float(line.split()[-1]) for line in lines[-4:]}
    assert sums == pytest.approx({"preamp": 4.0, "trim": 0.0, "latch": 3.0, "total": 5.0})
