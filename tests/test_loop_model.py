"""Known-answer tests of the loop bench's comparison of the transistor run with the model."""

from pathlib import Path

import numpy as np
import pytest

from benches import loop
from measure import model

CASES = Path(__file__).parent / "cases" / "loop"


# share of the step

def test_step_difference_is_the_largest_gap_over_the_step():
    transistor = np.array([15.0, 8.0, 3.0, -1.0]) * 1e-12
    stepped = np.array([15.0, 9.0, 6.0, -1.5]) * 1e-12
    assert loop.step_difference_pct(transistor, stepped) == pytest.approx(20.0)


def test_step_difference_finds_the_worst_cycle_early_or_late():
    transistor = np.array([10.0, 5.0, 2.0, 0.0, 0.0]) * 1e-12
    early = transistor + np.array([0.0, 4.0, 1.0, 0.0, 0.0]) * 1e-12
    late = transistor + np.array([0.0, 1.0, 0.0, 0.0, -4.0]) * 1e-12
    assert loop.step_difference_pct(transistor, early) == pytest.approx(40.0)
    assert loop.step_difference_pct(transistor, late) == pytest.approx(40.0)


def test_step_difference_takes_the_step_from_the_transistor_run_of_either_sign():
    transistor = np.array([-20.0, -10.0]) * 1e-12
    stepped = np.array([-20.0, -5.0]) * 1e-12
    assert loop.step_difference_pct(transistor, stepped) == pytest.approx(25.0)
    assert loop.step_difference_pct(stepped * 2, transistor * 2) == pytest.approx(25.0)


def test_step_difference_refuses_a_missing_cycle_a_short_step_or_unequal_lengths():
    with pytest.raises(ValueError, match="missing"):
        loop.step_difference_pct(np.array([15.0, np.nan]) * 1e-12, np.array([15.0, 8.0]) * 1e-12)
    with pytest.raises(ValueError, match="too small"):
        loop.step_difference_pct(np.array([0.5, 0.2]) * 1e-12, np.array([0.5, 0.1]) * 1e-12)
    with pytest.raises(ValueError, match="one length"):
        loop.step_difference_pct(np.array([15.0, 8.0, 3.0]) * 1e-12, np.array([15.0, 8.0]) * 1e-12)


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


# the model's DCO table from the loop's fits

COARSE = {"bands": np.array([0.88, 1.02, 1.23, 1.52, 1.78, 2.02, 2.40, 2.93]) * 1e9,
          "codes": {128: 1.40e9, 256: 1.50e9, 384: 1.60e9}}


def test_dco_table_holds_the_preset_line_and_meets_it_at_lock():
    slope, offset = 0.8e6, 1.6e9 - 0.8e6 * 360
    table = loop.dco_table(3, COARSE, slope, offset, [356, 365])
    assert table[(3, 356)] == pytest.approx(2 * (offset + slope * 356))
    assert table[(3, 365)] == pytest.approx(2 * (offset + slope * 365))
    # the coarse points are scaled so that their line passes 1.6 GHz at code 360
    scale = 1.6e9 / (1.50e9 + 0.1e9 * (360 - 256) / 128)
    assert table[(3, 256)] == pytest.approx(2 * 1.50e9 * scale)
    assert table[(3, 511)] == pytest.approx(2 * scale * (1.50e9 + 0.1e9 * 255 / 128))
    assert table[(3, 0)] == pytest.approx(2 * scale * 1.30e9)


def test_dco_table_gives_every_band_its_ends_in_the_lock_band_shape():
    table = loop.dco_table(3, COARSE, 0.8e6, 1.6e9 - 0.8e6 * 360, [356, 365])
    for band in range(8):
        assert {(band, 0), (band, 256), (band, 511)} <= set(table)
        assert table[(band, 0)] < table[(band, 256)] < table[(band, 511)]
        assert table[(band, 511)] / table[(band, 256)] == pytest.approx(table[(3, 511)] / table[(3, 256)])
    assert table[(5, 256)] / table[(3, 256)] == pytest.approx(2.02 / 1.50)


def test_dco_table_refuses_a_table_that_reaches_zero():
    steep = {"bands": COARSE["bands"], "codes": {128: 0.2e9, 256: 1.0e9, 384: 1.8e9}}
    with pytest.raises(RuntimeError, match="0 or less"):
        loop.dco_table(3, steep, 6.25e6, 1.6e9 - 6.25e6 * 330, [326, 335])


# keeper code of the corner

def test_keeper_code_follows_the_corner(monkeypatch):
    for corner, code in (("typical", 7), ("slow", 10), ("fast", 6)):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert loop.keeper_code() == code


def test_keeper_code_refuses_an_unknown_or_missing_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(RuntimeError, match="no keeper code"):
        loop.keeper_code()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(RuntimeError, match="no keeper code"):
        loop.keeper_code()
