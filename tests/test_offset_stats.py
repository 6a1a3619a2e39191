import math
from pathlib import Path

import pytest

from rotsar import offset_stats

CASES = Path(__file__).resolve().parent / "cases"
TABLE = str(CASES / "offset_values.csv")


# STATISTICS

def test_known_set():
    result = offset_stats.statistics([1, -3, 2])
    assert result.count == 3
    assert result.mean_mv == 0.0
    assert result.sigma_mv == pytest.approx(math.sqrt(7), abs=1e-12)
    assert round(result.sigma_mv, 4) == 2.6458
    assert result.worst_mv == -3.0


def test_doubled_set():
    single, double = offset_stats.statistics([1, 2, 6]), offset_stats.statistics([2, 4, 12])
    assert double.mean_mv == pytest.approx(2 * single.mean_mv) == pytest.approx(6.0)
    assert double.sigma_mv == pytest.approx(2 * single.sigma_mv) == pytest.approx(2 * math.sqrt(7))
    assert double.worst_mv == 12.0


@pytest.mark.parametrize("values", [[2, -5, 4], [-5, 2, 4], [4, 2, -5]])
def test_worst_negative(values):
    assert offset_stats.statistics(values).worst_mv == -5.0


@pytest.mark.parametrize("values", [[-2, 5, -4], [5, -2, -4], [-4, -2, 5]])
def test_worst_positive(values):
    assert offset_stats.statistics(values).worst_mv == 5.0


@pytest.mark.parametrize("values", [[], [1.5], [1, "x"], [1, float("nan")], [[1, 2], [3, 4]]])
def test_refused_sets(values):
    with pytest.raises(ValueError):
        offset_stats.statistics(values)


# FILES

def test_plain_file():
    assert offset_stats.read_values(CASES / "offset_plain.txt") == [1.0, -3.0, 2.0]


def test_table_corner():
    assert offset_stats.read_values(TABLE, "offset_after_calibration", "tt") == [1.0, -3.0, 2.0]
    assert offset_stats.read_values(TABLE, "offset_after_calibration", "ff_hot") == [4.0, 2.0, -5.0]
    assert len(offset_stats.read_values(TABLE, "offset_after_calibration")) == 7


def test_table_netlist():
    with pytest.raises(ValueError, match="netlist must be chosen"):
        offset_stats.read_values(TABLE, "offset_shift")
    schematic = offset_stats.read_values(TABLE, "offset_shift", netlist="schematic")
    extracted = offset_stats.read_values(TABLE, "offset_shift", netlist="extracted")
    assert extracted == [2 * value for value in schematic]


@pytest.mark.parametrize("path, row, corner, message", [
    (CASES / "nothing_here.csv", "offset_after_calibration", None, "missing"),
    (TABLE, "offset_before_calibration", None, "no offset_before_calibration row"),
    (TABLE, "offset_after_calibration", "ss_cold", "for ss_cold"),
    (TABLE, None, None, "row must be chosen"),
    (TABLE, "comparator_noise", None, "in uV"),
    (TABLE, "offset_garbled", None, "'fail' is not a number"),
    (CASES / "offset_plain.txt", "offset_after_calibration", None, "not a values table"),
    (CASES / "offset_garbled.txt", None, None, "'-3 mV' is not a number"),
])
def test_refused_files(path, row, corner, message):
    with pytest.raises(ValueError, match=message):
        offset_stats.read_values(path, row, corner)


def test_short_row():
    values = offset_stats.read_values(TABLE, "offset_single")
    with pytest.raises(ValueError, match="at least 2"):
        offset_stats.statistics(values)


# COMMAND LINE

def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_command_line_table(capsys):
    assert offset_stats.main([TABLE, "--row", "offset_after_calibration", "--corner", "ff_hot"]) == 0
    found = printed(capsys.readouterr().out)
    assert found == {"count": "3", "mean_mv": "0.3333", "sigma_mv": "4.7258", "worst_mv": "-5.0000"}


def test_command_line_plain(capsys):
    assert offset_stats.main([str(CASES / "offset_plain.txt")]) == 0
    assert printed(capsys.readouterr().out) == {"count": "3", "mean_mv": "0.0000", "sigma_mv": "2.6458",
                                                "worst_mv": "-3.0000"}


@pytest.mark.parametrize("arguments", [
    [str(CASES / "nothing_here.txt")],
    [TABLE, "--row", "offset_before_calibration"],
    [TABLE, "--row", "offset_single"],
    [TABLE, "--row", "comparator_noise", "--corner", "tt"],
    [TABLE, "--row", "offset_garbled"],
    [str(CASES / "offset_garbled.txt")],
])
def test_command_line_refuses(arguments, capsys):
    assert offset_stats.main(arguments) == 1
    assert "offset_stats:" in capsys.readouterr().err
