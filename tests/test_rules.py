import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from rotsar import rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    return rules.load(CASES / f"{name}.gds.txt")


def tie_distance(name):
    return rules.tie_distance(*load(name))


def spacing(name):
    return {result.rule.name: result for result in rules.wide_spacing(*load(name))}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rotsar.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# LU.B KNOWN ANSWERS

def test_tie_within_reach():
    result = tie_distance("lu_b_pass")
    assert result.worst == pytest.approx(18.0, abs=0.01)
    assert result.passed


def test_tie_out_of_reach():
    result = tie_distance("lu_b_fail")
    assert result.worst == pytest.approx(22.0, abs=0.01)
    assert not result.passed


def test_tie_distance_is_euclidean():
    # 15.2 um along each axis, 21.5 um straight
    result = tie_distance("lu_b_diagonal")
    assert result.worst == pytest.approx(15.2 * math.sqrt(2), abs=0.01)
    assert not result.passed


@pytest.mark.parametrize("name", ["lu_b_worst_first", "lu_b_worst_second"])
def test_tie_worst_of_two(name):
    result = tie_distance(name)
    assert result.worst == pytest.approx(17.5, abs=0.01)
    assert result.place[0] == pytest.approx(18.5, abs=0.01)


def test_n_plus_in_nwell_ignored():
    assert tie_distance("lu_b_nwell_excluded").worst == pytest.approx(5.0, abs=0.01)


def test_p_plus_in_nwell_is_no_tie():
    result = tie_distance("lu_b_tie_in_nwell")
    assert math.isinf(result.worst)
    assert not result.passed


def test_tap_without_contact_is_no_tie():
    result = tie_distance("lu_b_tie_without_contact")
    assert result.worst == pytest.approx(35.0, abs=0.01)
    assert not result.passed


# WIDE-LINE SPACING KNOWN ANSWERS

def test_spacing_clean():
    results = spacing("spacing_pass")
    assert all(result.passed for result in results.values())
    assert results["M1.e"].closest == pytest.approx(0.23)
    assert results["M1.f"].closest == pytest.approx(0.65)
    assert results["M2.e"].closest == pytest.approx(0.25)
    assert results["TM2.bR"].closest == pytest.approx(5.5)


@pytest.mark.parametrize("name, rule, closest", [
    ("spacing_m1e_fail", "M1.e", 0.20),
    ("spacing_m1e_wide_032", "M1.e", 0.20),
    ("spacing_m1e_run_12", "M1.e", 0.20),
    ("spacing_m1e_run_15", "M1.e", 0.20),
    ("spacing_m1f_fail", "M1.f", 0.5),
    ("spacing_m2e_fail", "M2.e", 0.22),
    ("spacing_m5e_fail", "M5.e", 0.22),
    ("spacing_tm2_fail", "TM2.bR", 4.0),
])
def test_spacing_violation(name, rule, closest):
    results = spacing(name)
    assert results[rule].closest == pytest.approx(closest)
    assert not results[rule].passed
    assert all(result.passed for other, result in results.items() if other != rule)


@pytest.mark.parametrize("name", [
    "spacing_m1e_narrow_028", "spacing_m1e_narrow_020", "spacing_m1e_run_06", "spacing_m1e_run_09",
    "spacing_m1f_short_run", "spacing_m2e_narrow", "spacing_tm2_short_run",
])
def test_spacing_below_width_or_run(name):
    assert all(result.passed for result in spacing(name).values())


@pytest.mark.parametrize("name", ["spacing_worst_first", "spacing_worst_second"])
def test_spacing_worst_of_two(name):
    result = spacing(name)["M2.e"]
    assert result.closest == pytest.approx(0.215)
    assert result.place[1] == pytest.approx(100.6075, abs=0.01)


# BAD INPUT

@pytest.mark.parametrize("check", ["lu_b", "spacing"])
def test_missing_layout(tmp_path, check):
    completed = run(check, tmp_path / "none.gds")
    assert completed.returncode == 2
    assert "ERROR" in completed.stdout


@pytest.mark.parametrize("check", ["lu_b", "spacing"])
def test_garbled_text_layout(check):
    completed = run(check, CASES / "garbled.gds.txt")
    assert completed.returncode == 2
    assert "ERROR" in completed.stdout


def test_truncated_binary_layout(tmp_path):
    layout, _ = load("lu_b_pass")
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:150])
    completed = run("lu_b", cut)
    assert completed.returncode == 2


def test_nothing_to_check():
    with pytest.raises(rules.LayoutError):
        tie_distance("lu_b_no_n_plus")
    empty = kdb.Layout()
    empty.create_cell("empty")
    with pytest.raises(rules.LayoutError):
        rules.wide_spacing(empty, empty.top_cell())


# COMMAND LINE

def test_command_on_binary_gds(tmp_path):
    layout, _ = load("lu_b_fail")
    path = tmp_path / "fail.gds"
    layout.write(str(path))
    completed = run("lu_b", path)
    assert completed.returncode == 1
    assert "LU.b FAIL" in completed.stdout
    assert "22.0" in completed.stdout


def test_command_passes():
    assert run("lu_b", CASES / "lu_b_pass.gds.txt").returncode == 0
    completed = run("spacing", CASES / "spacing_pass.gds.txt")
    assert completed.returncode == 0
    assert completed.stdout.count(" pass") == len(rules.SPACING_RULES)


def test_command_fails_on_spacing():
    completed = run("spacing", CASES / "spacing_tm2_fail.gds.txt")
    assert completed.returncode == 1
    assert "TM2.bR FAIL" in completed.stdout
