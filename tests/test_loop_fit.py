"""Known-answer tests of the loop bench's preset and in-lock period selection."""

import numpy as np
import pytest

from benches import loop


# lock point from the fit's table, then the preset from one measured point

TABLE = {(band, code): 1000.0 + 300 * band + 0.8 * code for band in range(8) for code in (0, 256, 511)}


def test_table_lock_point_finds_the_band_and_code_of_a_known_table():
    band, code, slope = loop.table_lock_point(TABLE)
    # 3200 MHz of ring: band 7 at code 256 (3304.8 MHz) is nearer than band 6 (3004.8 MHz)
    assert band == 7
    assert code == pytest.approx((3200 - 1000 - 2100) / 0.8)
    assert slope == pytest.approx(0.8e6 / 2)


def test_table_lock_point_refuses_a_target_outside_the_band():
    low = {key: value - 2500 for key, value in TABLE.items()}
    with pytest.raises(RuntimeError, match="outside band 7"):
        loop.table_lock_point(low)


def test_preset_code_moves_along_the_slope_from_either_side():
    assert loop.preset_code(380.5, 1.598e9, 0.5e6) == pytest.approx(384.5)
    assert loop.preset_code(380.5, 1.602e9, 0.5e6) == pytest.approx(376.5)
    assert loop.preset_code(380.5, 1.6e9, 0.5e6) == pytest.approx(380.5)


def test_preset_code_refuses_a_falling_slope_a_missing_point_or_a_code_outside_the_bank():
    with pytest.raises(ValueError, match="does not speed up"):
        loop.preset_code(380.5, 1.598e9, -0.5e6)
    with pytest.raises(ValueError, match="no frequency"):
        loop.preset_code(380.5, np.nan, 0.5e6)
    with pytest.raises(RuntimeError, match="outside 0 to 511"):
        loop.preset_code(500.5, 1.59e9, 0.5e6)


def test_preset_window_holds_whole_cycles_of_both_codes_after_the_settling_cycles():
    rises, falls, (start, stop) = loop.preset_window()
    assert start == pytest.approx(rises[0] + loop.PRESET_SETTLE * loop.REF_PERIOD)
    assert stop - start == pytest.approx(loop.PRESET_MEASURE * loop.REF_PERIOD)
    assert loop.PRESET_MEASURE % 2 == 0
    # the code toggles at each falling edge, so the window sees each code for the same time
    inside = [fall for fall in falls if start < fall < stop]
    assert len(inside) == loop.PRESET_MEASURE
    assert all(rise < fall < rise + loop.REF_PERIOD for rise, fall in zip(rises, falls))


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
