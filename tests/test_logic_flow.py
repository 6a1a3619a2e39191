from pathlib import Path

import pytest

from rotsar import logic_flow
from rotsar.logic_flow import ReportError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ROUTE VIOLATIONS

def test_clean_route_counts_zero():
    assert logic_flow.route_violations(case("logic_flow_route_clean.log"), case("logic_flow_drc_empty.rpt")) == 0


def test_last_count_agrees_with_the_drc_report():
    assert logic_flow.route_violations(case("logic_flow_route_left.log"), case("logic_flow_drc_three.rpt")) == 3


def test_count_and_report_that_disagree_fail():
    with pytest.raises(ReportError, match="lists 3"):
        logic_flow.route_violations(case("logic_flow_route_clean.log"), case("logic_flow_drc_three.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        logic_flow.route_violations(case("logic_flow_route_no_count.log"), case("logic_flow_drc_empty.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unparsed line"):
        logic_flow.route_violations(case("logic_flow_route_left.log"), case("logic_flow_drc_garbled.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        logic_flow.read(tmp_path / "5_route_drc.rpt")


# READ-BACK

def test_read_back_figures():
    text = case("logic_flow_read_back.log")
    assert logic_flow.worst_slacks(text) == (97.7758, 0.0934)
    assert logic_flow.derate_percent(text) == 5.0
    assert logic_flow.total_power_uw(text) == pytest.approx(4.091181)
    assert logic_flow.tool_messages(text) == []


@pytest.mark.parametrize("name, expected", [
    ("logic_flow_slack_slow_first.log", (1.5, 0.1)),
    ("logic_flow_slack_fast_first.log", (1.2, 0.2)),
])
def test_worst_slack_over_both_corners(name, expected):
    assert logic_flow.worst_slacks(case(name)) == expected


@pytest.mark.parametrize("name", ["logic_flow_slack_one_corner.log", "logic_flow_slack_garbled.log"])
def test_incomplete_slack_fails(name):
    with pytest.raises(ReportError):
        logic_flow.worst_slacks(case(name))


@pytest.mark.parametrize("name, expected", [
    ("logic_flow_derate_early_smaller.log", 3.0),
    ("logic_flow_derate_late_smaller.log", 2.0),
])
def test_smaller_derate_is_taken(name, expected):
    assert logic_flow.derate_percent(case(name)) == expected


def test_derate_needs_both_lines():
    with pytest.raises(ReportError, match="both"):
        logic_flow.derate_percent(case("logic_flow_derate_late_only.log"))


@pytest.mark.parametrize("name", ["logic_flow_power_garbled.log", "logic_flow_slack_slow_first.log"])
def test_garbled_or_missing_power_fails(name):
    with pytest.raises(ReportError):
        logic_flow.total_power_uw(case(name))


def test_tool_warning_is_caught():
    assert logic_flow.tool_messages(case("logic_flow_read_back_warning.log")) == [
        "[WARNING STA-0366] latch_clk not found."]


def test_bench_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_flow.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
