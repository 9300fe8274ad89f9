"""Tests of the readers of the logic flow's timing and routing reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohphaseloop.flow_reports import ReportError, output_stage_errors, read_route, read_timing

CASES = Path(__file__).parent / "cases"


# timing

def test_hold_miss_at_fast_corner_alone():
    slow = read_timing(CASES / "flow_slow_met.rpt")
    fast = read_timing(CASES / "flow_fast_hold_miss.rpt")
    slacks = [slow["setup"].slack, slow["hold"].slack, fast["setup"].slack, fast["hold"].slack]
    assert min(slacks) == pytest.approx(-0.021)
    assert fast["hold"].startpoint == "divider.ring.ring[0]$_DFF_P_"
    assert fast["hold"].endpoint == "divider.ring.ring[1]$_DFF_P_"
    assert slow["hold"].slack == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["flow_worst_first.rpt", "flow_worst_last.rpt"])
def test_worst_path_anywhere_in_the_list(case):
    timing = read_timing(CASES / case)
    assert timing["setup"].slack == pytest.approx(-0.148)
    assert timing["setup"].endpoint == "divider.ring.ring[1]$_DFF_P_"
    assert timing["hold"].slack == pytest.approx(0.3)


def test_truncated_report_fails():
    with pytest.raises(ReportError, match="truncated"):
        read_timing(CASES / "flow_truncated.rpt")


def test_missing_report_fails():
    with pytest.raises(ReportError, match="no such file"):
        read_timing(CASES / "flow_none.rpt")


def test_garbled_slack_fails(tmp_path):
    report = tmp_path / "garbled.rpt"
    report.write_text((CASES / "flow_slow_met.rpt").read_text().replace("0.300   slack", "0.3x0   slack", 1))
    with pytest.raises(ReportError, match="unparsed"):
        read_timing(report)


def test_missing_section_fails(tmp_path):
    text = (CASES / "flow_slow_met.rpt").read_text()
    report = tmp_path / "no_hold.rpt"
    report.write_text(text[:text.index("==== hold")] + text[text.index("==== design"):])
    with pytest.raises(ReportError, match="no hold section"):
        read_timing(report)


def test_worst_path_dropped_fails(tmp_path):
    # the worst slack line says -0.148, but that path is gone from the list
    text = (CASES / "flow_worst_first.rpt").read_text()
    first = text.index("Startpoint")
    report = tmp_path / "dropped.rpt"
    report.write_text(text[:first] + text[text.index("Startpoint", first + 1):])
    with pytest.raises(ReportError, match="worst path listed"):
        read_timing(report)


# output stage

def test_output_stage_kept():
    assert output_stage_errors(read_timing(CASES / "flow_slow_met.rpt")["drivers"]) == []


def test_buffered_output_found():
    problems = output_stage_errors(read_timing(CASES / "flow_buffered.rpt")["drivers"])
    assert problems == ["ref_out is driven by sky130_fd_sc_hd__buf_2 (output3), not sky130_fd_sc_hd__dlclkp_1"]


# routing

def test_route_clean():
    assert read_route(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.json") == 0


def test_route_violation_counted():
    assert read_route(CASES / "flow_drc_one.rpt", CASES / "flow_route_one.json") == 1


def test_route_counts_disagree_fails():
    with pytest.raises(ReportError, match="listed against"):
        read_route(CASES / "flow_drc_clean.rpt", CASES / "flow_route_one.json")


def test_route_without_count_fails():
    with pytest.raises(ReportError, match="no count"):
        read_route(CASES / "flow_drc_clean.rpt", CASES / "flow_route_no_count.json")
