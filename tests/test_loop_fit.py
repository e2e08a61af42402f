"""Known-answer tests of the loop bench's lock-code fit and in-lock period selection."""

import numpy as np
import pytest

from benches import loop


# lock code on a straight line

def test_line_code_finds_the_code_of_a_known_line():
    codes = [392.5, 400.5]
    frequencies = [1.59e9 + 0.6e6 * (code - 392.5) for code in codes]
    slope, offset, code = loop.line_code(codes, frequencies, 1.6e9)
    assert slope == pytest.approx(0.6e6)
    assert code == pytest.approx(392.5 + 10e6 / 0.6e6)
    assert offset + slope * code == pytest.approx(1.6e9)


def test_line_code_is_the_same_in_either_order():
    forward = loop.line_code([100.5, 108.5], [1.58e9, 1.59e9], 1.6e9)
    backward = loop.line_code([108.5, 100.5], [1.59e9, 1.58e9], 1.6e9)
    assert forward == pytest.approx(backward)
    assert forward[2] == pytest.approx(116.5)


def test_line_code_refuses_a_falling_curve():
    with pytest.raises(RuntimeError, match="does not speed up"):
        loop.line_code([100.5, 108.5], [1.59e9, 1.58e9], 1.6e9)


def test_line_code_refuses_a_code_outside_the_bank():
    with pytest.raises(RuntimeError, match="outside 0 to 511"):
        loop.line_code([500.5, 508.5], [1.50e9, 1.51e9], 1.6e9)


def test_line_code_refuses_a_missing_frequency():
    with pytest.raises(ValueError, match="missing"):
        loop.line_code([100.5, 108.5], [1.58e9, np.nan], 1.6e9)


# in-lock periods

def clock(period, stop, jump_at=None, jump=0.0):
    edges = np.arange(0, stop, period)
    if jump_at is not None:
        edges[edges > jump_at] += jump
    return edges


def test_in_lock_periods_keeps_only_cycles_locked_at_both_ends():
    ref = np.arange(5) * 10e-9
    errors = np.array([5e-12, -8e-12, 30e-12, 3e-12, 2e-12])
    edges = clock(625e-12, 50e-9)
    periods = loop.in_lock_periods(edges, ref, errors, 20e-12)
    # cycles 0 (5 to -8 ps) and 3 (3 to 2 ps) are in lock, 1 and 2 touch the 30 ps error
    per_cycle = len(edges[(edges >= ref[0]) & (edges < ref[1])]) - 1
    assert len(periods) == 2 * per_cycle
    assert np.allclose(periods, 625e-12)


def test_in_lock_periods_sees_a_long_period_in_a_locked_cycle():
    ref = np.arange(4) * 10e-9
    errors = np.zeros(4)
    edges = clock(625e-12, 40e-9, jump_at=15e-9, jump=20e-12)
    periods = loop.in_lock_periods(edges, ref, errors, 20e-12)
    assert periods.max() - periods.min() == pytest.approx(20e-12, abs=1e-15)


def test_in_lock_periods_leaves_out_a_long_period_outside_lock():
    ref = np.arange(4) * 10e-9
    errors = np.array([0.0, 0.0, 50e-12, 50e-12])
    edges = clock(625e-12, 40e-9, jump_at=25e-9, jump=20e-12)
    periods = loop.in_lock_periods(edges, ref, errors, 20e-12)
    assert periods.max() - periods.min() == pytest.approx(0.0, abs=1e-15)


def test_in_lock_periods_fails_without_a_locked_cycle():
    ref = np.arange(4) * 10e-9
    errors = np.array([40e-12, -60e-12, np.nan, 45e-12])
    with pytest.raises(ValueError, match="no reference cycle in lock"):
        loop.in_lock_periods(clock(625e-12, 40e-9), ref, errors, 20e-12)


def test_in_lock_periods_fails_on_mismatched_inputs():
    with pytest.raises(ValueError, match="one phase error"):
        loop.in_lock_periods(clock(625e-12, 40e-9), np.arange(4) * 10e-9, np.zeros(3), 20e-12)
