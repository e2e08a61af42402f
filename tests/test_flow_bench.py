"""Known-answer tests of the flow bench's report parsing."""

import shutil
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def corner_folder(folder, slow, fast):
    """A flow folder holding two case reports as the slow and fast corners' timing."""
    shutil.copy(CASES / slow, folder / "timing_slow.rpt")
    shutil.copy(CASES / fast, folder / "timing_fast.rpt")
    return folder


def test_known_slacks_and_failures_of_one_corner():
    figures = flow.corner_timing(CASES / "timing_slow.rpt", "slow")
    assert figures == {"setup_slack_ns": -1.2345, "hold_slack_ns": 0.0412, "setup_failures": 3, "hold_failures": 0}


def test_worst_setup_from_slow_and_worst_hold_from_fast(tmp_path):
    figures = flow.timing(corner_folder(tmp_path, "timing_slow.rpt", "timing_fast.rpt"))
    assert figures == {"failures": 5, "setup_slack_ns": -1.2345, "hold_slack_ns": -0.0157}


def test_worst_setup_from_fast_and_worst_hold_from_slow(tmp_path):
    figures = flow.timing(corner_folder(tmp_path, "timing_slow_met.rpt", "timing_fast_setup.rpt"))
    assert figures == {"failures": 1, "setup_slack_ns": -0.4018, "hold_slack_ns": 0.0233}


def test_a_report_of_the_other_corner_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="not the slow"):
        flow.timing(corner_folder(tmp_path, "timing_fast.rpt", "timing_fast.rpt"))


def test_missing_or_garbled_timing_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="cannot read"):
        flow.corner_timing(tmp_path / "timing_slow.rpt", "slow")
    with pytest.raises(flow.ReportError, match="hold_slack_ns"):
        flow.corner_timing(CASES / "timing_slow_garbled.rpt", "slow")
    with pytest.raises(flow.ReportError, match="shows no path"):
        flow.corner_timing(CASES / "timing_slow_no_paths.rpt", "slow")


def test_router_violations_are_counted():
    assert flow.route_violations(CASES / "route_drc.rpt") == 3
    assert flow.route_violations(CASES / "route_drc_clean.rpt") == 0


def test_missing_or_garbled_router_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="cannot read"):
        flow.route_violations(tmp_path / "5_route_drc.rpt")
    with pytest.raises(flow.ReportError, match="boxes"):
        flow.route_violations(CASES / "route_drc_garbled.rpt")


def test_power_and_cells_at_typical():
    figures = flow.power_and_cells(CASES / "power_typical.rpt")
    assert figures["cell_count"] == 41236
    assert figures["area_um2"] == pytest.approx(452113.632)
    assert figures["power_mw"] == pytest.approx(2.34567, rel=1e-6)


def test_power_report_without_total_fails():
    with pytest.raises(flow.ReportError, match="total power"):
        flow.power_and_cells(CASES / "power_typical_garbled.rpt")
