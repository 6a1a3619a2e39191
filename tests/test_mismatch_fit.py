import math
import sys
from pathlib import Path

import numpy as np
import pytest

from rotsar import mismatch_fit
from rotsar.mismatch_fit import POINTS, SIZES, FitError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_fit_deck  # noqa: E402

AVT = {"pmos": 3.0, "nmos": 5.5}      # mV um, pair
ABETA = {"pmos": 0.5, "nmos": 0.8}    # % um, pair
THRESHOLD = {"pmos": 0.35, "nmos": 0.25}
BETA = {"pmos": 80e-6, "nmos": 350e-6}  # A/V2 a square
PAIRS = 500


def devices(avt=AVT, abeta=ABETA, pairs=PAIRS, seed=7):
    """Threshold and beta of every device, drawn with known pair coefficients."""
    rng = np.random.default_rng(seed)
    found = {}
    for size in SIZES:
        root = math.sqrt(size.area)
        for index in range(1, pairs + 1):
            for side in "ab":
                vt = THRESHOLD[size.kind] + 1e-3 * avt[size.kind] / math.sqrt(2) / root * rng.standard_normal()
                beta = BETA[size.kind] * size.squares * (
                    1 + 1e-2 * abeta[size.kind] / math.sqrt(2) / root * rng.standard_normal())
                found[(size.name, index, side)] = (vt, beta)
    return found


def log_text(found, swap=()):
    """A log as the deck prints it, with the sides of the pairs in swap exchanged."""
    lines = ["Circuit: * mismatch_fit"]
    for point in POINTS:
        lines += ["Doing analysis at TEMP = 27.000000", f"point {point}", "vmaster_n#branch = 0.0"]
        for (name, index, side), (vt, beta) in found.items():
            size = mismatch_fit.BY_NAME[name]
            gate = vt if point == "vt" else vt + math.sqrt(2 * size.current(point) / beta)
            sign = -1 if size.kind == "pmos" else 1
            if (name, index) in swap:
                side = "b" if side == "a" else "a"
            lines.append(f"d_{name}_{index}{side} = {sign * gate:.10e}")
    return "\n".join(lines) + "\n"


def fits(text):
    _, found = mismatch_fit.fit_log(text)
    return {item.kind: item for item in found}


@pytest.fixture(scope="module")
def base():
    return fits(log_text(devices()))


# KNOWN ANSWERS

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_known_coefficients(base, kind):
    assert base[kind].avt == pytest.approx(AVT[kind], rel=0.06)
    assert base[kind].abeta == pytest.approx(ABETA[kind], rel=0.06)


def test_factor_of_two(base):
    doubled = fits(log_text(devices(avt={"pmos": 6.0, "nmos": 11.0})))
    assert doubled["pmos"].avt / base["pmos"].avt == pytest.approx(2, rel=1e-6)
    assert doubled["nmos"].avt / base["nmos"].avt == pytest.approx(2, rel=1e-6)
    assert doubled["pmos"].abeta == pytest.approx(base["pmos"].abeta, rel=1e-6)


def test_types_not_mixed(base):
    found = fits(log_text(devices(avt={"pmos": 3.0, "nmos": 11.0})))
    assert found["pmos"].avt == pytest.approx(base["pmos"].avt, rel=1e-9)
    assert found["nmos"].avt / base["nmos"].avt == pytest.approx(2, rel=1e-6)


def test_swapped_pairs(base):
    swap = {(size.name, index) for size in SIZES for index in range(1, PAIRS + 1, 3)}
    swapped = fits(log_text(devices(), swap))
    for kind in ("pmos", "nmos"):
        assert swapped[kind].avt == pytest.approx(base[kind].avt, rel=1e-9)
        assert swapped[kind].abeta == pytest.approx(base[kind].abeta, rel=1e-9)


def test_fit_through_origin():
    # Sizes that follow A / sqrt(W L) exactly give A back, whatever their pair counts.
    results = [mismatch_fit.SizeResult(size, 50 + 30 * number, 4.0 / math.sqrt(size.area),
                                       1.0 / math.sqrt(size.area)) for number, size in enumerate(SIZES)]
    found = mismatch_fit.fit(results, "pmos")
    assert found.avt == pytest.approx(4.0)
    assert found.abeta == pytest.approx(1.0)


def test_fit_weights_by_pairs():
    small, large = SIZES[2], SIZES[0]
    results = [mismatch_fit.SizeResult(small, 100, 2.0 / math.sqrt(small.area), 1.0),
               mismatch_fit.SizeResult(large, 300, 4.0 / math.sqrt(large.area), 1.0)]
    assert mismatch_fit.fit(results, "pmos").avt == pytest.approx(3.5)
    assert mismatch_fit.fit(results[::-1], "pmos").avt == pytest.approx(3.5)


def test_report_names_every_size(base):
    results, found = mismatch_fit.fit_log(log_text(devices(pairs=30)))
    text = mismatch_fit.report(results, found)
    assert all(size.name in text for size in SIZES)
    assert len(mismatch_fit.spice.values(text, "avt_pmos_mv_um")) == 1


# DECK

def test_deck_is_current():
    assert mismatch_fit.DECK.read_text() == mismatch_fit_deck.deck()


def test_deck_feeds():
    text = mismatch_fit_deck.deck(pairs=2)
    assert text.count("\nx") == 2 * 2 * len(SIZES)
    assert "finput_pair_1a d_input_pair_1a 0 vmaster_p 8\n" in text  # pulled down, PMOS
    assert "fload_2b 0 d_load_2b vmaster_n 0.25\n" in text          # pushed up, NMOS
    assert all(f'echo "point {point}"' in text for point in POINTS)


def test_header_matches_signoff(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    lines = mismatch_fit.header("tt", 3, True).splitlines()
    assert lines[1:] == [f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
                         f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
                         f".lib {models}/cornerRES.lib res_typ_mismatch",
                         f".lib {models}/cornerCAP.lib cap_typ_mismatch",
                         f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
                         f".lib {models}/cornerDIO.lib dio_tt",
                         f".include {models}/sg13g2_bondpad.lib",
                         ".option seed=3 reltol=1e-4 method=gear gmin=1e-15",
                         ".temp 27", ".param vdd=1.2", ".param vref=0.8", ".param vcm=0.45"]


def test_header_nominal_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = mismatch_fit.header("ss_cold", 1, False)
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert "cornerRES.lib res_wcs\n" in text
    assert "_mismatch" not in text
    assert ".temp 0\n" in text


def test_header_unknown_corner():
    with pytest.raises(FitError):
        mismatch_fit.header("nokit_corner", 1, True)


# BROKEN INPUTS

def test_missing_log(tmp_path, capsys):
    assert mismatch_fit.main(["--log", str(tmp_path / "none.log"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_log_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(devices(pairs=30)).replace("d_tail_7a = -", "d_tail_7a = x-", 1))
    assert mismatch_fit.main(["--log", str(path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "coefficients.txt").exists()


def test_good_log_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(devices(pairs=30)))
    assert mismatch_fit.main(["--log", str(path), "--out", str(tmp_path)]) == 0
    assert set(mismatch_fit.read_coefficients(tmp_path / "coefficients.txt")) == set(mismatch_fit.COEFFICIENTS)


def test_missing_point():
    text = log_text(devices(pairs=30)).replace("point high", "point later")
    with pytest.raises(FitError, match="high"):
        mismatch_fit.fit_log(text)


def test_point_twice():
    text = log_text(devices(pairs=30))
    with pytest.raises(FitError, match="twice"):
        mismatch_fit.fit_log(text + "point vt\n")


def test_missing_side():
    text = "\n".join(line for line in log_text(devices(pairs=30)).splitlines()
                     if not line.startswith("d_load_4b"))
    with pytest.raises(FitError, match="load pair 4"):
        mismatch_fit.fit_log(text)


def test_unknown_size():
    with pytest.raises(FitError, match="unknown"):
        mismatch_fit.fit_log(log_text(devices(pairs=30)) + "d_nokit_1a = 0.3\n")


def test_too_few_pairs():
    with pytest.raises(FitError, match="pairs"):
        mismatch_fit.fit_log(log_text(devices(pairs=5)))


def test_falling_gate_voltage():
    lines = log_text(devices(pairs=30)).splitlines()
    found = [number for number, line in enumerate(lines) if line.startswith("d_cross_n_3a ")]
    lines[found[2]] = lines[found[0]]  # high point back at the threshold
    with pytest.raises(FitError, match="rise"):
        mismatch_fit.fit_log("\n".join(lines))


def test_nan_voltage():
    text = log_text(devices(pairs=30))
    line = next(line for line in text.splitlines() if line.startswith("d_latch_pair_2a"))
    with pytest.raises(FitError):
        mismatch_fit.fit_log(text.replace(line, "d_latch_pair_2a = nan"))


def test_no_mismatch():
    found = devices(avt={"pmos": 0.0, "nmos": 0.0}, abeta={"pmos": 0.0, "nmos": 0.0}, pairs=30)
    with pytest.raises(FitError, match="mismatch is off"):
        mismatch_fit.fit_log(log_text(found))


def test_coefficients_missing_or_twice(tmp_path):
    with pytest.raises(FitError):
        mismatch_fit.read_coefficients(tmp_path / "none.txt")
    path = tmp_path / "coefficients.txt"
    path.write_text("avt_pmos_mv_um = 3.1\navt_pmos_mv_um = 3.2\navt_nmos_mv_um = 5.5\n"
                    "abeta_pmos_pct_um = 1\nabeta_nmos_pct_um = 1\n")
    with pytest.raises(FitError, match="2 times"):
        mismatch_fit.read_coefficients(path)
    path.write_text("avt_pmos_mv_um = -3.1\navt_nmos_mv_um = 5.5\nabeta_pmos_pct_um = 1\nabeta_nmos_pct_um = 1\n")
    with pytest.raises(FitError):
        mismatch_fit.read_coefficients(path)
