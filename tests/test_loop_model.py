"""Known-answer tests of the loop bench's comparison of the transistor run with the model."""

from pathlib import Path

import numpy as np
import pytest

from benches import loop
from benches import model as model_bench
from measure import model

CASES = Path(__file__).parent / "cases" / "loop"


# share of the step

def test_step_difference_is_the_largest_gap_as_a_share_of_the_step():
    transistor = np.array([5.0, 4.0, -35.0, -28.0, -15.0]) * 1e-12
    stepped = np.array([5.0, 4.5, -35.5, -20.0, -14.0]) * 1e-12
    assert loop.step_difference_pct(transistor, stepped, 40e-12) == pytest.approx(20.0)
    assert loop.step_difference_pct(transistor, stepped, 20e-12) == pytest.approx(40.0)


def test_step_difference_finds_the_worst_cycle_early_or_late():
    transistor = np.array([10.0, 5.0, 2.0, 0.0, 0.0]) * 1e-12
    early = transistor + np.array([0.0, 4.0, 1.0, 0.0, 0.0]) * 1e-12
    late = transistor + np.array([0.0, 1.0, 0.0, 0.0, -4.0]) * 1e-12
    assert loop.step_difference_pct(transistor, early, 10e-12) == pytest.approx(40.0)
    assert loop.step_difference_pct(transistor, late, 10e-12) == pytest.approx(40.0)


def test_step_difference_takes_a_step_of_either_sign_and_either_order():
    transistor = np.array([-20.0, -10.0]) * 1e-12
    stepped = np.array([-20.0, -5.0]) * 1e-12
    assert loop.step_difference_pct(transistor, stepped, -20e-12) == pytest.approx(25.0)
    assert loop.step_difference_pct(stepped, transistor, 20e-12) == pytest.approx(25.0)


def test_step_difference_refuses_a_missing_cycle_a_short_step_or_unequal_lengths():
    with pytest.raises(ValueError, match="missing"):
        loop.step_difference_pct(np.array([15.0, np.nan]) * 1e-12, np.array([15.0, 8.0]) * 1e-12, 40e-12)
    with pytest.raises(ValueError, match="too small"):
        loop.step_difference_pct(np.array([0.5, 0.2]) * 1e-12, np.array([0.5, 0.1]) * 1e-12, 0.5e-12)
    with pytest.raises(ValueError, match="too small"):
        loop.step_difference_pct(np.array([0.5, 0.2]) * 1e-12, np.array([0.5, 0.1]) * 1e-12, np.nan)
    with pytest.raises(ValueError, match="one length"):
        loop.step_difference_pct(np.array([15.0, 8.0, 3.0]) * 1e-12, np.array([15.0, 8.0]) * 1e-12, 40e-12)


def test_leading_finite_stops_at_the_first_missing_error():
    assert list(loop.leading_finite([1.0, 2.0, np.nan, 3.0])) == [1.0, 2.0]
    assert list(loop.leading_finite([1.0, 2.0])) == [1.0, 2.0]


# the model's trace around the step

def test_step_rows_start_at_the_compare_of_the_step():
    trace = model.read_trace(CASES / "phase_step_trace.csv")
    rows = loop.step_rows(trace, 300000.0, 4)
    assert list(trace["phase_error_ps"][rows]) == [15.0, 12.5, 10.0, 7.4]


def test_step_rows_refuse_a_trace_that_ends_too_soon():
    trace = model.read_trace(CASES / "phase_step_trace.csv")
    with pytest.raises(RuntimeError, match="no compare"):
        loop.step_rows(trace, 300000.0, 7)
    with pytest.raises(RuntimeError, match="no compare"):
        loop.step_rows(trace, 400000.0, 2)


def test_a_garbled_trace_fails():
    with pytest.raises(ValueError, match="not a number"):
        model.read_trace(CASES / "phase_step_garbled.csv")


# the model's start from the transistor run

def test_step_percent_moves_a_later_fb_with_a_slower_dco():
    # 4.5 ps later over 9 ns is 0.05% slower
    assert loop.step_percent(12.5e-12, 8.0e-12, 9.0) == pytest.approx(-0.05)
    assert loop.step_percent(8.0e-12, 12.5e-12, 9.0) == pytest.approx(0.05)
    assert loop.step_percent(-3.0e-12, -3.0e-12, 9.0) == 0


def test_step_percent_refuses_a_missing_error():
    with pytest.raises(ValueError, match="finite"):
        loop.step_percent(np.nan, 8e-12, 9.0)


def test_noiseless_parameters_zero_both_jitters_and_keep_the_rest(tmp_path):
    path = loop.noiseless_parameters(CASES / "params_step.txt", tmp_path / "step.txt")
    entries = model.read_parameters(path)
    assert entries[("ref_jitter_ps", 0, 0)] == 0 and entries[("dco_jitter_ps", 0, 0)] == 0
    assert entries[("dco_mhz", 5, 256)] == 3150.0
    assert entries[("pd_offset_ps", 10, 0)] == -1.0


def test_noiseless_parameters_refuse_a_file_without_a_jitter_entry(tmp_path):
    with pytest.raises(RuntimeError, match="dco_jitter_ps"):
        loop.noiseless_parameters(CASES / "params_no_jitter.txt", tmp_path / "step.txt")


def test_loop_detector_zero_reads_the_keeper_code_or_between_codes():
    entries = model.read_parameters(CASES / "params_step.txt")
    assert model_bench.detector_offset(entries, 5) == pytest.approx(2.0e-12)
    assert model_bench.detector_offset(entries, 10) == pytest.approx(-1.0e-12)
    assert model_bench.detector_offset(entries, 12) == pytest.approx(-1.8e-12)
    assert model_bench.detector_offset(entries, 9) == pytest.approx(-0.4e-12)


def test_loop_detector_zero_of_a_file_with_one_offset_holds_for_every_code():
    entries = model.read_parameters(CASES / "params_no_jitter.txt")
    assert model_bench.detector_offset(entries, 9) == pytest.approx(0.75e-12)


def test_loop_detector_zero_holds_the_end_codes_beyond_them():
    entries = model.read_parameters(CASES / "params_step.txt")
    assert model_bench.detector_offset({key: value for key, value in entries.items() if key[1] <= 10}, 12) == \
        pytest.approx(-1.0e-12)
    assert model_bench.detector_offset({key: value for key, value in entries.items() if key[1] >= 5}, 2) == \
        pytest.approx(2.0e-12)


def test_loop_detector_zero_refuses_a_file_without_an_offset():
    with pytest.raises(RuntimeError, match="no pd_offset_ps"):
        model_bench.detector_offset({("dco_mhz", 5, 0): 2900.0}, 9)
