"""Known-answer tests of the model fit's and the model bench's measurements."""

from pathlib import Path

import numpy as np
import pytest

from measure import model

CASES = Path(__file__).parent / "cases" / "model"


# fit

def test_slot_frequency_counts_only_the_window():
    rises = np.concatenate([np.arange(0, 5e-9, 1 / 1.0e9), np.arange(5e-9, 10e-9, 1 / 2.0e9)])
    falls = np.concatenate([np.arange(0.5e-9, 5e-9, 1 / 1.0e9), np.arange(5.25e-9, 10e-9, 1 / 2.0e9)])
    assert model.slot_frequency(rises, falls, 5.2e-9, 9.9e-9) == pytest.approx(2.0e9, rel=1e-9)
    assert model.slot_frequency(rises, falls, 0.0, 4.9e-9) == pytest.approx(1.0e9, rel=1e-9)


def test_slot_frequency_needs_edges():
    with pytest.raises(ValueError):
        model.slot_frequency([1e-9, 2e-9], [1.5e-9], 0.0, 3e-9)


def test_divider_delay_traces_back_through_the_retiming_edge():
    clock = np.arange(0, 40e-9, 625e-12)
    # the retiming clock launches 359 ps after a clock edge, and fb follows it by 112 ps
    retime = clock[::2] + 359e-12
    fb = np.array([7.5e-9, 17.5e-9, 27.5e-9]) + 359e-12 + 112e-12
    assert model.divider_delay(clock, retime, fb, 12e-9) == pytest.approx(471e-12, abs=1e-15)


def test_divider_delay_longer_than_a_clock_period_does_not_wrap():
    clock = np.arange(0, 40e-9, 625e-12)
    retime = clock[::2] + 500e-12
    fb = np.array([20e-9, 30e-9]) + 500e-12 + 300e-12
    assert model.divider_delay(clock, retime, fb, 12e-9) == pytest.approx(800e-12, abs=1e-15)


def test_divider_delay_fails_without_fb_edges_or_on_unequal_edges():
    clock = np.arange(0, 40e-9, 625e-12)
    with pytest.raises(ValueError):
        model.divider_delay(clock, clock[::2], [5e-9], 12e-9)
    with pytest.raises(ValueError):
        model.divider_delay(clock, clock[::2] + 100e-12, np.array([20e-9, 30e-9]) + [150e-12, 200e-12], 12e-9)


def detector_sweep(offset, thresholds, down_thresholds=None):
    """Per-compare states of a detector with the given offset and level thresholds."""
    inputs = -60e-12 + 1.5e-12 * np.arange(81)
    down = down_thresholds or thresholds
    up = [(inputs > offset).astype(int)] + [(inputs > offset + level).astype(int) for level in thresholds]
    dn = [(inputs < offset).astype(int)] + [(inputs < offset - level).astype(int) for level in down]
    return inputs, up, dn


def test_detector_thresholds_stand_above_the_offset():
    inputs, up, dn = detector_sweep(3e-12, [8e-12, 16e-12, 24e-12])
    offset, thresholds = model.detector_thresholds(inputs, up, dn)
    assert offset == pytest.approx(3e-12, abs=0.8e-12)
    assert thresholds == pytest.approx([8e-12, 16e-12, 24e-12], abs=0.8e-12)


def test_detector_thresholds_average_the_two_sides():
    inputs, up, dn = detector_sweep(-2e-12, [10e-12, 20e-12, 30e-12], [6e-12, 12e-12, 18e-12])
    offset, thresholds = model.detector_thresholds(inputs, up, dn)
    assert offset == pytest.approx(-2e-12, abs=0.8e-12)
    assert thresholds == pytest.approx([8e-12, 16e-12, 24e-12], abs=0.8e-12)


def test_detector_threshold_beyond_the_sweep_is_nan():
    inputs, up, dn = detector_sweep(0.0, [20e-12, 40e-12, 70e-12])
    _, thresholds = model.detector_thresholds(inputs, up, dn)
    assert np.isfinite(thresholds[:2]).all() and np.isnan(thresholds[2])


def test_detector_fails_on_swapped_levels_or_no_sign_flip():
    inputs, up, dn = detector_sweep(0.0, [8e-12, 16e-12, 24e-12])
    with pytest.raises(ValueError):
        model.detector_thresholds(inputs, [up[0], up[2], up[1], up[3]], [dn[0], dn[2], dn[1], dn[3]])
    with pytest.raises(ValueError):
        model.detector_thresholds(inputs, [np.zeros(81, int)] + up[1:], dn)
    with pytest.raises(ValueError):
        model.detector_thresholds(inputs, up[:3], dn)


def test_interpolation_log_and_linear():
    assert model.interpolate_log([0, 10], [4.0, 16.0], 5) == pytest.approx(8.0)
    assert model.interpolate_log([0, 10], [4.0, 16.0], 15) == pytest.approx(32.0)
    assert model.interpolate_linear([8, 12, 16], [460.0, 470.0, 472.0], 10) == pytest.approx(465.0)
    assert model.interpolate_linear([8, 12, 16], [460.0, 470.0, 472.0], 14) == pytest.approx(471.0)
    with pytest.raises(ValueError):
        model.interpolate_log([0, 10], [4.0, -1.0], 5)
    with pytest.raises(ValueError):
        model.interpolate_linear([10, 0], [1.0, 2.0], 5)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, ["fitted"], [("dco_mhz", 3, 256, 2345.6), ("pd_offset_ps", 0, 0, -1.5)])
    assert model.read_parameters(path) == {("dco_mhz", 3, 256): 2345.6, ("pd_offset_ps", 0, 0): -1.5}
    with pytest.raises(ValueError):
        model.write_parameters(path, [], [("dco_mhz", 0, 0, float("nan"))])


def test_garbled_parameter_file_fails():
    with pytest.raises(ValueError):
        model.read_parameters(CASES / "params_garbled.txt")
    with pytest.raises(ValueError):
        model.read_parameters(CASES / "no_such_file.txt")


# closed-loop traces

def test_read_trace():
    trace = model.read_trace(CASES / "trace_short.csv")
    assert len(trace["cycle"]) == 6
    assert trace["phase_error_ps"][2] == pytest.approx(-12.5)
    assert trace["state"][0] == 11 and trace["locked"][4] == 1


def test_garbled_or_missing_trace_fails():
    with pytest.raises(ValueError):
        model.read_trace(CASES / "trace_garbled.csv")
    with pytest.raises(ValueError):
        model.read_trace(CASES / "no_such_trace.csv")


def settling_errors(settle_cycle, final=3.0, cycles=400):
    times = 10.0 * np.arange(cycles)
    errors = np.full(cycles, final)
    errors[:settle_cycle] = final + 300.0 * np.exp(-np.arange(settle_cycle) / 30.0) + 25.0
    return times, errors


def test_settling_time_from_the_start():
    times, errors = settling_errors(150)
    assert model.settling_time(times, errors, 100.0, 20.0, 64) == pytest.approx(1400.0)
    assert model.settling_time(times, errors, 0.0, 20.0, 64) == pytest.approx(1500.0)


def test_settling_time_is_against_the_final_value_and_both_signs():
    times, errors = settling_errors(100, final=-40.0)
    errors[:100] = -40.0 - (errors[:100] + 40.0)
    assert model.settling_time(times, errors, 0.0, 20.0, 64) == pytest.approx(1000.0)


def test_settling_time_fails_when_the_run_never_settles():
    times = 10.0 * np.arange(300)
    errors = 50.0 * np.sin(np.arange(300) / 5.0)
    with pytest.raises(ValueError):
        model.settling_time(times, errors, 0.0, 20.0, 64)
    with pytest.raises(ValueError):
        model.settling_time(times[:10], errors[:10], 0.0, 20.0, 64)


def test_lock_time_takes_the_last_rise():
    times = np.arange(100.0)
    locked = np.zeros(100)
    locked[30:40] = 1
    locked[60:] = 1
    assert model.lock_time(times, locked, 5.0) == pytest.approx(55.0)
    with pytest.raises(ValueError):
        model.lock_time(times, np.concatenate([locked[:-1], [0]]), 5.0)
    with pytest.raises(ValueError):
        model.lock_time(times, locked * 2, 5.0)


def first_order_loop(reference, gain):
    """fb follows the reference through a first-order loop of the given gain a cycle."""
    feedback = np.zeros_like(reference)
    for index in range(1, len(reference)):
        feedback[index] = feedback[index - 1] + gain * (reference[index - 1] - feedback[index - 1])
    return feedback


def first_order_bandwidth(gain):
    """-3 dB frequency of the sampled first-order loop, in cycles a reference period."""
    frequencies = np.linspace(1e-4, 0.49, 200000)
    z = np.exp(2j * np.pi * frequencies)
    response = np.abs(gain / (z - 1 + gain))
    return frequencies[np.argmax(response < 1 / np.sqrt(2))]


def test_bandwidth_from_noise_of_a_known_loop():
    rng = np.random.default_rng(1)
    reference = rng.normal(0.0, 1.0, 65536)
    for gain in (0.05, 0.2):
        frequencies, transfer = model.transfer_noise(reference, first_order_loop(reference, gain), 1024)
        assert model.bandwidth_3db(frequencies, transfer) == pytest.approx(first_order_bandwidth(gain), rel=0.08)


def test_bandwidth_from_a_sine_sweep_picks_the_first_drop():
    frequencies = np.array([0.001, 0.003, 0.01, 0.03, 0.1])
    gains = np.array([1.0, 1.2, 0.9, 0.5, 0.1])
    bandwidth = model.bandwidth_3db(frequencies, gains)
    assert 0.01 < bandwidth < 0.03
    with pytest.raises(ValueError):
        model.bandwidth_3db(frequencies, np.ones(5))
    with pytest.raises(ValueError):
        model.bandwidth_3db(frequencies[::-1], gains)
    with pytest.raises(ValueError):
        model.transfer_noise(np.zeros(100), np.zeros(100), 64)


def test_window_crossings_merges_both_edges_in_order():
    rises = [1e-9, 3e-9, 5e-9]
    falls = [2e-9, 4e-9, 6e-9]
    assert list(model.window_crossings(falls, rises, 1.5e-9, 5.5e-9)) == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])
    assert len(model.window_crossings(rises, falls, 7e-9, 8e-9)) == 0


def test_slot_frequency_honours_a_higher_minimum():
    rises = np.arange(0, 10e-9, 1e-9)
    falls = rises + 0.5e-9
    assert model.slot_frequency(rises, falls, 8e-9, 9.9e-9) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(ValueError):
        model.slot_frequency(rises, falls, 8e-9, 9.9e-9, minimum=6)


def test_slot_length_holds_the_crossings_after_the_settling():
    # 0.36 GHz: six crossings and one spare half period take 9.72 ns after 8 ns of settling
    assert model.slot_length(0.36e9, 8e-9, 6) == pytest.approx(18e-9)
    assert model.slot_length(3.2e9, 8e-9, 6) == pytest.approx(10e-9)
    assert model.slot_length(0.18e9, 8e-9, 6) > model.slot_length(0.36e9, 8e-9, 6)
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            model.slot_length(bad, 8e-9, 6)


def test_period_jitter_matches_the_phase_noise_it_came_from():
    ring = 3.2e9
    sigma = 1e-12
    white = 2 * (2 * np.pi * ring) ** 2 * ring * sigma ** 2
    assert model.period_jitter(white, ring) == pytest.approx(sigma, rel=1e-9)
    # four times the noise doubles the jitter; a ring twice as fast has 2^-1.5 of it
    assert model.period_jitter(4 * white, ring) == pytest.approx(2 * sigma, rel=1e-9)
    assert model.period_jitter(white, 2 * ring) == pytest.approx(sigma / 2 ** 1.5, rel=1e-9)


def test_period_jitter_of_a_simulated_random_walk():
    # a ring whose periods carry white jitter: the phase noise of the walk gives the jitter back
    from measure import jitter
    ring, sigma = 2.0e9, 0.5e-12
    white = 2 * (2 * np.pi * ring) ** 2 * ring * sigma ** 2
    spectrum = jitter.dco_time_noise(np.array([1e6]), ring, white, 0.0)[0]
    # one-sided S_x of a walk with variance sigma^2 a period is 2 sigma^2 ring / (2 pi f)^2
    assert spectrum == pytest.approx(2 * sigma ** 2 * ring / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_period_jitter_refuses_bad_input():
    for white, ring in ((-1.0, 1e9), (float("nan"), 1e9), (1e-20, 0.0), (1e-20, float("inf"))):
        with pytest.raises(ValueError):
            model.period_jitter(white, ring)


def test_count_threshold_of_a_clean_change_both_ways():
    inputs = 0.75e-12 + 0.25e-12 * np.arange(7)
    rising = np.array([0, 0, 0, 1, 1, 1, 1])
    assert model.count_threshold(rising, inputs, True) == pytest.approx(1.375e-12, abs=1e-18)
    assert model.count_threshold(1 - rising, inputs, False) == pytest.approx(1.375e-12, abs=1e-18)


def test_count_threshold_of_a_dithered_change():
    inputs = 0.25e-12 * np.arange(8)
    # two compares low after the first high one: the count puts it as a clean change would with three lows
    assert model.count_threshold([0, 0, 1, 0, 1, 1, 1, 1], inputs, True) == pytest.approx(0.625e-12, abs=1e-18)


def test_count_threshold_refuses_bad_sweeps():
    inputs = 0.25e-12 * np.arange(6)
    with pytest.raises(ValueError):
        model.count_threshold([1, 0, 0, 1, 1, 1], inputs, True)     # starts on the wrong side
    with pytest.raises(ValueError):
        model.count_threshold([0, 0, 0, 0, 0, 0], inputs, True)     # never changes
    with pytest.raises(ValueError):
        model.count_threshold([0, 0, 2, 1, 1, 1], inputs, True)     # not a state
    with pytest.raises(ValueError):
        model.count_threshold([0, 0, 1, 1, 1, 1], [0, 1, 2, 4, 5, 6], True)  # unequal steps
    with pytest.raises(ValueError):
        model.count_threshold([0, 1], [0.0, 1.0], True)


# DCO code step and detector bisection

def settling_crossings(before_hz, after_hz, capture, tau, stop, dead=0.0, step=1e-13):
    """Rising and falling zero crossings of a signal whose frequency steps at the capture and
    settles with a dead time and then a first-order lag."""
    t = np.arange(0.0, stop, step)
    late = np.clip(t - capture - dead, 0.0, None)
    frequency = np.where(t < capture + dead, before_hz, after_hz + (before_hz - after_hz) * np.exp(-late / tau))
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1]) * step]) + 0.1
    crossings = (np.arange(np.ceil(2 * phase[0]), np.floor(2 * phase[-1]) + 1)) / 2
    times = np.interp(crossings, phase, t)
    whole = np.isclose(crossings % 1, 0)
    return times[whole], times[~whole]


def test_step_time_constant_of_a_first_order_step_both_ways():
    rises, falls = settling_crossings(2.0e9, 2.1e9, 3e-9, 1.2e-9, 20e-9)
    assert model.step_time_constant(rises, falls, 3e-9, 19e-9, 2.0e9, 2.1e9) == pytest.approx(1.2e-9, rel=0.01)
    rises, falls = settling_crossings(2.1e9, 2.0e9, 3e-9, 0.6e-9, 20e-9)
    assert model.step_time_constant(rises, falls, 3e-9, 19e-9, 2.1e9, 2.0e9) == pytest.approx(0.6e-9, rel=0.01)


def test_step_time_constant_counts_a_dead_time_in():
    rises, falls = settling_crossings(2.0e9, 2.1e9, 3e-9, 0.8e-9, 20e-9, dead=0.4e-9)
    assert model.step_time_constant(rises, falls, 3e-9, 19e-9, 2.0e9, 2.1e9) == pytest.approx(1.2e-9, rel=0.01)


def test_step_time_constant_refuses_no_step_or_a_window_outside_the_crossings():
    rises, falls = settling_crossings(2.0e9, 2.1e9, 3e-9, 1.2e-9, 20e-9)
    with pytest.raises(ValueError):
        model.step_time_constant(rises, falls, 3e-9, 19e-9, 2.1e9, 2.1e9)
    with pytest.raises(ValueError):
        model.step_time_constant(rises, falls, 3e-9, 25e-9, 2.0e9, 2.1e9)
    with pytest.raises(ValueError):
        model.step_time_constant(rises, falls, 5e-9, 4e-9, 2.0e9, 2.1e9)


def test_phase_at_counts_half_cycles():
    rises = np.arange(5) * 1e-9
    falls = rises + 0.5e-9
    assert model.phase_at(rises, falls, [0.0, 1.25e-9, 3.5e-9]) == pytest.approx([0.0, 1.25, 3.5])


def ramps(edges, width=20e-12, high=1.2, span=(0.0, 12e-9), step=1e-12, falls=()):
    """A node that rises through each edge time (as vdd/2 crossings) and falls at each of falls."""
    t = np.arange(span[0], span[1], step)
    v = np.zeros_like(t)
    for edge in edges:
        v = v + high * np.clip((t - edge) / width + 0.5, 0, 1)
    for edge in falls:
        v = v - high * np.clip((t - edge) / width + 0.5, 0, 1)
    return t, v


def test_compare_edges_give_fb_after_ref_at_each_compare():
    starts = np.array([1e-9, 5e-9, 9e-9])
    ref_edges = starts - np.array([3e-12, -4.5e-12, 0.25e-12])
    fb_edges = starts + 20e-12
    t, ref = ramps(ref_edges, falls=ref_edges + 2e-9)
    _, fb = ramps(fb_edges, falls=fb_edges + 2e-9)
    inputs, found_ref, found_fb = model.compare_edges(t, ref, fb, 0.6, starts, 1e-9)
    assert inputs == pytest.approx([23e-12, 15.5e-12, 20.25e-12], abs=1e-15)
    assert found_ref == pytest.approx(ref_edges, abs=1e-15) and found_fb == pytest.approx(fb_edges, abs=1e-15)
    # swapped nodes give the same inputs with the other sign
    swapped, _, _ = model.compare_edges(t, fb, ref, 0.6, starts, 1e-9)
    assert swapped == pytest.approx(-inputs, abs=1e-15)


def test_compare_edges_take_rising_crossings_only():
    starts = np.array([1e-9, 5e-9])
    t, ref = ramps(starts - 10e-12, falls=starts + 2e-9)
    # fb falls near each compare and rises 300 ps later: the fall is not its edge
    _, fb = ramps(starts + 300e-12, falls=starts - 100e-12)
    fb = fb + 1.2
    inputs, _, _ = model.compare_edges(t, ref, fb, 0.6, starts, 1e-9)
    assert inputs == pytest.approx([310e-12, 310e-12], abs=1e-15)


def test_compare_edges_fail_on_a_missing_edge_a_glitch_or_garbled_input():
    starts = np.array([1e-9, 5e-9, 9e-9])
    t, ref = ramps(starts)
    _, fb = ramps(starts[:2] + 10e-12)
    with pytest.raises(ValueError):
        model.compare_edges(t, ref, fb, 0.6, starts, 1e-9)
    # a second rise within the reach of a compare
    _, fb = ramps(list(starts + 10e-12) + [5.5e-9], falls=[5.3e-9])
    with pytest.raises(ValueError):
        model.compare_edges(t, ref, fb, 0.6, starts, 1e-9)
    _, fb = ramps(starts + 10e-12)
    garbled = fb.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        model.compare_edges(t, ref, garbled, 0.6, starts, 1e-9)
    with pytest.raises(ValueError):
        model.compare_edges(t, ref, fb, 0.6, starts[::-1], 1e-9)
    with pytest.raises(ValueError):
        model.compare_edges(t, ref, fb, 0.6, starts, 3e-9)


def test_flip_bracket_of_rising_and_falling_outputs():
    inputs = np.arange(-8, 9, 4) * 1e-12
    assert model.flip_bracket(inputs, [0, 0, 1, 1, 1], True) == pytest.approx((-4e-12, 0.0))
    assert model.flip_bracket(inputs, [1, 1, 1, 0, 0], False) == pytest.approx((0.0, 4e-12))
    # a dithered output is taken where it last changes
    assert model.flip_bracket(inputs, [0, 1, 0, 1, 1], True) == pytest.approx((0.0, 4e-12))
    # never on, or on from the first input
    assert model.flip_bracket(inputs, [0, 0, 0, 0, 0], True) is None
    assert model.flip_bracket(inputs, [0, 0, 0, 0, 0], False) is None
    with pytest.raises(ValueError):
        model.flip_bracket(inputs, [0, 0, 2, 1, 1], True)
    with pytest.raises(ValueError):
        model.flip_bracket(inputs[::-1], [0, 0, 1, 1, 1], True)


def test_narrow_bracket_keeps_the_half_with_the_change():
    assert model.narrow_bracket((0.0, 4.0), 2.0, 1, True) == (0.0, 2.0)
    assert model.narrow_bracket((0.0, 4.0), 2.0, 0, True) == (2.0, 4.0)
    assert model.narrow_bracket((0.0, 4.0), 2.0, 0, False) == (0.0, 2.0)
    with pytest.raises(ValueError):
        model.narrow_bracket((0.0, 4.0), 5.0, 1, True)


def test_keeper_thresholds_from_flips():
    flips = {"up0": 2e-12, "up1": 9e-12, "up2": 17e-12, "up3": 24e-12, "dn1": -5e-12, "dn2": -12e-12, "dn3": -22e-12}
    offset, thresholds = model.keeper_thresholds(flips)
    assert offset == 2e-12 and thresholds == pytest.approx([7e-12, 14.5e-12, 23e-12])
    # swapped levels, a missing flip and sides the wrong way round all fail
    with pytest.raises(ValueError):
        model.keeper_thresholds(flips | {"up2": 30e-12, "up3": 20e-12, "dn2": -20e-12})
    with pytest.raises(ValueError):
        model.keeper_thresholds({name: value for name, value in flips.items() if name != "dn3"})
    with pytest.raises(ValueError):
        model.keeper_thresholds(flips | {"up1": -5e-12, "dn1": 9e-12})


def test_interpolate_held_holds_the_ends():
    assert model.interpolate_held([9, 12], [2.0, 3.5], 10) == pytest.approx(2.5)
    assert model.interpolate_held([9, 12], [2.0, 3.5], 0) == 2.0
    assert model.interpolate_held([9], [2.0], 15) == 2.0
    with pytest.raises(ValueError):
        model.interpolate_held([12, 9], [2.0, 3.5], 10)


def test_step_time_constant_needs_the_end_inside_the_crossings():
    rises, falls = settling_crossings(2.0e9, 2.1e9, 3e-9, 1.2e-9, 20e-9)
    last = max(rises[-1], falls[-1])
    assert model.step_time_constant(rises, falls, 3e-9, last, 2.0e9, 2.1e9) == pytest.approx(1.2e-9, rel=0.01)
    with pytest.raises(ValueError):
        model.step_time_constant(rises, falls, 3e-9, last + 0.05e-9, 2.0e9, 2.1e9)


# bandwidth by a fit of the discrete loop

GEARS = {"acquisition": (0.25, 0.25 ** 2 / 8), "tracking": (0.17, 237 / 2 ** 16)}


def test_loop_transfer_is_one_at_low_frequency_and_the_design_bandwidths():
    for (proportional, integral), expected in zip(GEARS.values(), (0.085, 0.046)):
        assert abs(model.loop_transfer(np.array([1e-6]), proportional, integral, 1.0, 0.23)[0]) == pytest.approx(1, abs=1e-3)
        assert model.loop_bandwidth(proportional, integral, 1.0, 0.23) == pytest.approx(expected, rel=0.02)
    with pytest.raises(ValueError):
        model.loop_transfer(np.array([0.01]), 0.25, 0.0078, 1.0, 1.2)
    with pytest.raises(ValueError):
        model.loop_transfer(np.array([0.01]), 0.25, 0.0078, -1.0, 0.2)


def noisy_transfer(proportional, integral, gain, fraction, seed, scatter=0.15):
    rng = np.random.default_rng(seed)
    frequencies = np.arange(1, 65) / 128
    clean = model.loop_transfer(frequencies, proportional, integral, gain, fraction)
    return frequencies, clean + scatter * (rng.normal(size=64) + 1j * rng.normal(size=64))


def test_fit_reads_a_noisy_transfer_within_ten_percent_in_both_gears():
    for proportional, integral in GEARS.values():
        for gain, seed in ((0.7, 1), (1.3, 2)):
            true = model.loop_bandwidth(proportional, integral, gain, 0.25)
            frequencies, transfer = noisy_transfer(proportional, integral, gain, 0.25, seed)
            fitted, _ = model.fit_detector_gain(frequencies, transfer, proportional, integral, 0.25)
            assert model.loop_bandwidth(proportional, integral, fitted, 0.25) == pytest.approx(true, rel=0.10)


def test_fit_tells_a_loop_twice_as_wide():
    proportional, integral = GEARS["tracking"]
    narrow = model.loop_bandwidth(proportional, integral, 0.6, 0.25)
    wide_gain = 0.6
    while model.loop_bandwidth(proportional, integral, wide_gain, 0.25) < 2 * narrow:
        wide_gain *= 1.02
    frequencies, transfer = noisy_transfer(proportional, integral, wide_gain, 0.25, 3)
    fitted, _ = model.fit_detector_gain(frequencies, transfer, proportional, integral, 0.25)
    bandwidth = model.loop_bandwidth(proportional, integral, fitted, 0.25)
    assert bandwidth == pytest.approx(2 * narrow, rel=0.10)
    assert bandwidth > 1.6 * narrow


def test_fit_of_a_simulated_loop_with_dco_noise():
    # the discrete loop in the time domain, the reference's jitter as the stimulus and a DCO
    # random walk as strong in fb
    rng = np.random.default_rng(5)
    proportional, integral = GEARS["acquisition"]
    gain, fraction, cycles = 0.8, 0.23, 60000
    reference = rng.normal(0.0, 1.0, cycles)
    walk = rng.normal(0.0, 1.0, cycles)
    feedback, words = np.zeros(cycles), np.zeros(cycles)
    total = 0.0
    for n in range(cycles):
        if n >= 3:
            feedback[n] = feedback[n - 1] - (1 - fraction) * words[n - 2] - fraction * words[n - 3] + walk[n]
        error = feedback[n] - reference[n]
        total += error
        words[n] = gain * (proportional * error + integral * total)
    frequencies, transfer = model.transfer_noise(reference, feedback, 128)
    fitted, _ = model.fit_detector_gain(frequencies, transfer, proportional, integral, fraction)
    assert model.loop_bandwidth(proportional, integral, fitted, fraction) == pytest.approx(
        model.loop_bandwidth(proportional, integral, gain, fraction), rel=0.10)


def test_fit_fails_on_garbled_or_unfittable_transfers():
    proportional, integral = GEARS["acquisition"]
    frequencies, transfer = noisy_transfer(proportional, integral, 1.0, 0.25, 4)
    with pytest.raises(ValueError):
        model.fit_detector_gain(frequencies[:10], transfer, proportional, integral, 0.25)
    garbled = transfer.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        model.fit_detector_gain(frequencies, garbled, proportional, integral, 0.25)
    with pytest.raises(ValueError, match="bound"):
        model.fit_detector_gain(frequencies, np.zeros(64, dtype=complex), proportional, integral, 0.25)
    with pytest.raises(ValueError):
        model.fit_detector_gain(frequencies[40:43], transfer[40:43], proportional, integral, 0.25)
