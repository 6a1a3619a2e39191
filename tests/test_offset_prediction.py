import dataclasses
import math

import pytest

from rotsar import offset_prediction
from rotsar.mismatch_fit import FitError
from rotsar.offset_prediction import DEVICES, Group, Point, predict, probe_name

KIT = {"avt_pmos_mv_um": 2.2 * math.sqrt(2), "avt_nmos_mv_um": 3.9 * math.sqrt(2),
       "abeta_pmos_pct_um": 0.0, "abeta_nmos_pct_um": 0.0}

# The operating point of the hand prediction in rotsar/offset_bench.py: pair 13.0 uS, load 9.0 uS,
# gain 1.45, units of 6 nA at a gm/Id of 26.5 /V.
UNITS = (32, 16, 8, 4, 2, 1)
HAND = Point(corner="tt", gm_pair=13.0e-6, current_pair=0.49e-6, gm_load=9.0e-6, current_load=0.68e-6,
             area_pair=32.0, area_load=16.0,
             groups=tuple(Group(26.5 * 6e-9 * units, 6e-9 * units, 1.6 * units) for units in UNITS),
             area_latch_pair=4.0, area_cross_p=0.6, area_cross_n=1.0, gain=1.45, common_mode=0.32,
             outputs=(0.32, 0.32))


# KNOWN ANSWERS

def test_hand_prediction():
    found = predict(HAND, KIT)
    assert found.pair == pytest.approx(0.55, abs=0.01)
    assert found.loads == pytest.approx(0.95, abs=0.01)
    assert found.trim == pytest.approx(0.17, abs=0.01)
    assert found.latch_input == pytest.approx(2.59, abs=0.03)
    assert found.latch == pytest.approx(1.79, abs=0.02)
    assert found.total == pytest.approx(2.1, abs=0.05)


def test_factor_of_two_in_pmos():
    doubled = predict(HAND, {**KIT, "avt_pmos_mv_um": 2 * KIT["avt_pmos_mv_um"]})
    base = predict(HAND, KIT)
    assert doubled.pair == pytest.approx(2 * base.pair)
    assert doubled.trim == pytest.approx(2 * base.trim)
    assert doubled.loads == pytest.approx(base.loads)


def test_factor_of_two_in_nmos():
    doubled = predict(HAND, {**KIT, "avt_nmos_mv_um": 2 * KIT["avt_nmos_mv_um"]})
    assert doubled.loads == pytest.approx(2 * predict(HAND, KIT).loads)


def test_gain_refers_the_latch():
    found = predict(dataclasses.replace(HAND, gain=2 * HAND.gain), KIT)
    assert found.latch == pytest.approx(predict(HAND, KIT).latch / 2)
    assert found.latch_input == pytest.approx(predict(HAND, KIT).latch_input)


def test_beta_adds():
    with_beta = predict(HAND, {**KIT, "abeta_pmos_pct_um": 1.0, "abeta_nmos_pct_um": 1.0})
    base = predict(HAND, KIT)
    assert with_beta.pair > base.pair
    assert with_beta.loads > base.loads
    assert with_beta.trim > base.trim


def test_kit_coefficients(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    found = offset_prediction.kit_coefficients()
    assert found["avt_pmos_mv_um"] == pytest.approx(3.111, abs=0.001)
    assert found["avt_nmos_mv_um"] == pytest.approx(5.515, abs=0.001)


def test_kit_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FitError):
        offset_prediction.kit_coefficients()


# LOG

def log(outputs=((0.32, 0.32), (0.32071, 0.31929), (0.31929, 0.32071)), drop=None):
    lines = []
    for outp, outn in outputs:
        lines += [f"v(xcomparator.outp) = {outp}", f"v(xcomparator.outn) = {outn}"]
    values = {"gm": 1e-5, "ids": 5e-7, "w": 2e-6, "l": 1e-6}
    for key in DEVICES:
        for quantity, value in values.items():
            name = probe_name(key, quantity)
            if name != drop:
                lines.append(f"{name} = {value}")
    return "\n".join(lines)


def test_read_point():
    point = offset_prediction.read_point(log(), "tt")
    assert point.gain == pytest.approx(1.42)
    assert point.area_pair == pytest.approx(2.0)
    assert len(point.groups) == 6


def test_groups_scale_the_probed_segment():
    # Every probe of the log reads 5e-7 A and 2 um2: groups 5 to 3 probe a segment of eight units, group 2
    # one of four, group 1 one of two and group 0 its single unit.
    groups = offset_prediction.read_point(log(), "tt").groups
    assert [group.current for group in groups] == pytest.approx([2e-6, 1e-6, 5e-7, 5e-7, 5e-7, 5e-7])
    assert groups[0].area == pytest.approx(4 * 2.0)
    assert groups[-1].gm == pytest.approx(1e-5)


def test_probes_name_a_segment_of_each_group():
    assert probe_name("unit5", "gm") == "@n.xcomparator.xtrim.xunit5a.nsg13_lv_pmos[gm]"
    assert probe_name("unit0", "ids") == "@n.xcomparator.xtrim.xunit0.nsg13_lv_pmos[ids]"


def test_inverted_gain():
    with pytest.raises(FitError, match="gain"):
        offset_prediction.read_point(log(((0.32, 0.32), (0.31929, 0.32071), (0.32071, 0.31929))), "tt")


def test_missing_probe():
    with pytest.raises(FitError):
        offset_prediction.read_point(log(drop=probe_name("cross_n", "w")), "tt")


def test_missing_output():
    with pytest.raises(FitError):
        offset_prediction.read_point(log(((0.32, 0.32), (0.32071, 0.31929))), "tt")


def test_missing_coefficients(tmp_path, capsys):
    assert offset_prediction.main(["--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
