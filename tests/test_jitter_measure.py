"""Known-answer tests of the jitter estimate's measurements."""

from pathlib import Path

import numpy as np
import pytest

from measure import jitter

CASES = Path(__file__).parent / "cases"


# integration

def test_white_time_noise_integrates_to_its_known_rms():
    frequency = np.logspace(4, np.log10(50e6), 500)
    spectrum = np.full_like(frequency, 1e-30)
    expected = np.sqrt(1e-30 * (50e6 - 1e4))
    assert jitter.rms_time(frequency, spectrum, 1e4, 50e6) == pytest.approx(expected, rel=1e-9)


def test_integration_band_is_honoured():
    frequency = np.logspace(3, 8, 2001)
    spectrum = np.where(frequency < 1e4, 1e-20, 1e-30)
    inside = jitter.rms_time(frequency, spectrum, 1e4, 50e6)
    assert inside == pytest.approx(np.sqrt(1e-30 * (50e6 - 1e4)), rel=1e-3)


def test_integration_refuses_a_short_or_garbled_spectrum():
    frequency = np.logspace(5, 7, 50)
    with pytest.raises(ValueError):
        jitter.rms_time(frequency, np.ones(50), 1e4, 50e6)
    frequency = np.logspace(4, 8, 50)
    with pytest.raises(ValueError):
        jitter.rms_time(frequency, -np.ones(50), 1e4, 50e6)
    with pytest.raises(ValueError):
        jitter.rms_time(frequency, np.full(50, np.nan), 1e4, 50e6)
    with pytest.raises(ValueError):
        jitter.rms_time(frequency[::-1], np.ones(50), 1e4, 50e6)


# loop

def first_order_corner(gain, reference):
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    return reference * np.arccos(cosine) / (2 * np.pi)


def test_first_order_loop_corner():
    assert jitter.bandwidth(0.01, 0.0, 100e6, latency=0) == pytest.approx(first_order_corner(0.01, 100e6), rel=2e-3)
    assert first_order_corner(0.01, 100e6) == pytest.approx(0.01 * 100e6 / (2 * np.pi), rel=0.02)


def test_doubled_gain_doubles_the_corner():
    one = jitter.bandwidth(0.01, 0.0, 100e6, latency=0)
    two = jitter.bandwidth(0.02, 0.0, 100e6, latency=0)
    assert two / one == pytest.approx(2.0, rel=0.03)


def test_tracking_gear_of_the_design_is_near_four_megahertz():
    # g_p = 0.17 and g_i = g_p^2 / 8 with one cycle of latency, as the filter's comment gives
    corner = jitter.bandwidth(0.17, 0.17 ** 2 / 8, 100e6, latency=1)
    assert 3.9e6 < corner < 4.7e6


def test_closed_loop_tracks_low_and_rejects_dco_noise():
    closed, error = jitter.transfers(np.array([1e3, 45e6]), 0.086, 0.086 ** 2 / 4, 100e6)
    assert closed[0] == pytest.approx(1.0, abs=1e-4)
    assert error[0] < 1e-6
    assert error[1] == pytest.approx(1.0, abs=0.3)


def test_loop_gain_from_normalised_words():
    proportional, integral = jitter.loop_gains(11141, 237, 5.7e-12, 8e-12)
    assert proportional == pytest.approx(11141 / 65536)
    assert integral == pytest.approx(237 / 65536)
    # the filter divides by the table's slope, so a DCO twice as steep leaves the loop gain alone
    assert jitter.loop_gains(11141, 237, 11.4e-12, 8e-12) == (proportional, integral)
    with pytest.raises(ValueError):
        jitter.loop_gains(11141, 237, 0.0, 8e-12)
    with pytest.raises(ValueError):
        jitter.loop_gains(11141, float("nan"), 5.7e-12, 8e-12)
    with pytest.raises(ValueError):
        jitter.loop_gains(-11141, 237, 5.7e-12, 8e-12)


# sources

def test_reference_floor_reads_back_in_dbc():
    spectrum = jitter.reference_time_noise(np.array([1e5]), -150, 100e6)
    assert jitter.dbc(spectrum, 100e6)[0] == pytest.approx(-150, abs=1e-9)


def test_sigma_delta_error_has_a_twelfth_of_a_step_squared():
    frequency = np.linspace(1.0, 50e6, 1001)
    spectrum = jitter.sigma_delta_time_noise(frequency, 4e-12, 100e6)
    assert jitter.rms_time(frequency, spectrum, 1.0, 50e6) == pytest.approx(4e-12 / np.sqrt(12), rel=1e-6)


def test_sampled_white_source_keeps_its_variance_to_nyquist():
    frequency = np.linspace(1.0, 50e6, 11)
    spectrum = np.full_like(frequency, jitter.sampled_white(9e-24, 100e6))
    assert jitter.rms_time(frequency, spectrum, 1.0, 50e6) == pytest.approx(3e-12, rel=1e-6)


def test_quantiser_error_inside_and_below_its_window():
    lsb = 8e-12
    assert jitter.quantiser_variance(lsb, 1.2 * lsb, levels=40) == pytest.approx(lsb ** 2 / 12, rel=0.02)
    assert jitter.quantiser_variance(lsb, 0.01 * lsb) == pytest.approx(lsb ** 2 / 4, rel=0.05)


def test_quantiser_saturation_adds_error():
    lsb = 8e-12
    assert jitter.quantiser_variance(lsb, 4 * lsb, levels=4) > 2 * jitter.quantiser_variance(lsb, 4 * lsb, levels=40)


def test_white_isf_formula_against_hajimiri():
    # L = Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2), with h = Gamma / q_max
    gamma_rms, q_max, current, ring, offset = 0.5, 30e-15, 1e-23, 3.2e9, 1e6
    h_squared = (gamma_rms / q_max) ** 2
    spectrum = jitter.dco_time_noise(np.array([offset]), ring, h_squared * current, 0.0)
    expected = 10 * np.log10(gamma_rms ** 2 * current / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2))
    assert jitter.dbc(spectrum, ring)[0] == pytest.approx(expected, abs=1e-9)


def test_flicker_falls_a_decade_faster():
    spectrum = jitter.dco_time_noise(np.array([1e5, 1e6]), 3.2e9, 0.0, 1.0)
    assert spectrum[0] / spectrum[1] == pytest.approx(1000.0)


# noise spectra

GRID = np.array([1e4, 1e6, 5e7])


def test_split_spectrum_gives_the_white_floor_and_the_excess_on_the_grid():
    frequency = np.logspace(3, 10, 71)
    power = 1e-22 + 1e-16 / frequency
    white, excess = jitter.split_spectrum(frequency, power, 3e9, GRID)
    assert white == pytest.approx(1e-22 + 1e-16 / 3e9, rel=1e-3)
    assert excess == pytest.approx(1e-16 / GRID - 1e-16 / 3e9, rel=0.01)


def test_split_spectrum_follows_a_part_that_falls_faster_than_flicker():
    frequency = np.logspace(3, 10, 71)
    power = 1e-22 + 1e-16 / frequency / (1 + (frequency / 1e5) ** 2)
    _, excess = jitter.split_spectrum(frequency, power, 3e9, GRID)
    assert excess[1] == pytest.approx(1e-16 / 1e6 / 101, rel=0.02)
    # K / f from the low end would read a hundred times more at 1 MHz
    assert excess[1] < 0.02 * 1e-16 / 1e6


def test_split_spectrum_floors_a_dip_below_white_at_zero():
    frequency = np.logspace(3, 10, 71)
    power = np.where(frequency < 1e5, 0.5e-22, 1e-22)
    white, excess = jitter.split_spectrum(frequency, power, 3e9, GRID)
    assert white == pytest.approx(1e-22)
    assert np.all(excess == 0)


def test_split_spectrum_fails_outside_its_band_or_on_garbled_power():
    frequency = np.logspace(5, 10, 26)
    with pytest.raises(ValueError):
        jitter.split_spectrum(frequency, np.ones(26), 3e9, GRID)
    frequency = np.logspace(3, 9, 31)
    with pytest.raises(ValueError):
        jitter.split_spectrum(frequency, np.ones(31), 3e9, GRID)
    frequency = np.logspace(3, 10, 36)
    with pytest.raises(ValueError):
        jitter.split_spectrum(frequency, np.full(36, np.nan), 3e9, GRID)
    with pytest.raises(ValueError):
        jitter.split_spectrum(frequency, -np.ones(36), 3e9, GRID)
    with pytest.raises(ValueError):
        jitter.split_spectrum(frequency[::-1], np.ones(36), 3e9, GRID)


def test_spectrum_file_reads_and_garbled_ones_fail(tmp_path):
    frequency, density = jitter.read_spectrum(CASES / "jitter_noise_spectrum.txt")
    assert frequency[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(6.14e-10)
    with pytest.raises(ValueError):
        jitter.read_spectrum(CASES / "jitter_noise_garbled.txt")
    with pytest.raises(ValueError, match="no wrdata file"):
        jitter.read_spectrum(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        jitter.read_spectrum(empty)


# bias copies

def test_bias_copies_read_from_the_log():
    log = (CASES / "jitter_bias_copies.log").read_text()
    copies = jitter.bias_copies(log, ["vtail", "vpl"], 1e-3)
    assert copies == {"vtail": pytest.approx((0.49792, 0.49812)), "vpl": pytest.approx((0.984645, 0.984645))}


def test_bias_copy_off_its_line_fails_whichever_line_is_worst():
    log = (CASES / "jitter_bias_copies_off.log").read_text()
    # vpl's copy sits 2 mV below and vtail's 0.5 mV above; the check names vpl in either order
    for lines in (["vtail", "vpl"], ["vpl", "vtail"]):
        with pytest.raises(ValueError, match=r"vpl sits -2\.00 mV"):
            jitter.bias_copies(log, lines, 1e-3)
    assert jitter.bias_copies(log, ["vtail"], 1e-3)["vtail"] == pytest.approx((0.4979, 0.4984))
    assert jitter.bias_copies(log, ["vpl", "vtail"], 3e-3)["vpl"] == pytest.approx((0.9846, 0.9826))


def test_bias_copies_fail_on_a_missing_or_garbled_line():
    log = (CASES / "jitter_bias_copies.log").read_text()
    with pytest.raises(ValueError, match="vfilter"):
        jitter.bias_copies(log, ["vtail", "vfilter"], 1e-3)
    with pytest.raises(ValueError, match="not a number"):
        jitter.bias_copies((CASES / "jitter_bias_copies_garbled.log").read_text(), ["vtail", "vpl"], 1e-3)
    with pytest.raises(ValueError):
        jitter.bias_copies(log + log, ["vtail", "vpl"], 1e-3)
    with pytest.raises(ValueError):
        jitter.bias_copies(log, [], 1e-3)


# impulse sensitivity from kicks

def ring_pair(kicks, steps, frequency=3.2e9, stop=None, points=400):
    """A reference sine and a copy whose phase steps by each radian value at its kick."""
    stop = stop or kicks[-1] + 6 / frequency
    t = np.linspace(0, stop, int(stop * frequency * points))
    phase = np.zeros_like(t)
    for kick, step in zip(kicks, steps):
        phase += step * (t >= kick)
    return t, np.sin(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t + phase)


def test_kick_of_known_isf_value():
    frequency, charge = 3.2e9, 2e-15
    period = 1 / frequency
    kicks = 3e-9 + (5 + 1 / 8) * period * np.arange(8)
    kicks = kicks + 0.01 * period
    gamma = lambda x: 0.6 * np.cos(2 * np.pi * x) + 0.1
    swing = 40e-15
    # each kick lands at the phase of the kicked copy, which the earlier kicks have moved
    phases_true, steps, moved = [], [], 0.0
    for kick in kicks:
        phases_true.append((kick * frequency + moved / (2 * np.pi)) % 1.0)
        steps.append(gamma(phases_true[-1]) * charge / swing)
        moved += steps[-1]
    phases_true = np.array(phases_true)
    t, reference, kicked = ring_pair(kicks, steps)
    phases, shifts, measured_period = jitter.kick_response(t, reference, kicked, kicks)
    assert measured_period == pytest.approx(period, rel=1e-4)
    assert phases == pytest.approx(phases_true, abs=2e-3)
    h = jitter.sensitivity(phases, shifts, charge, measured_period)
    assert h * swing == pytest.approx(gamma(phases_true), abs=2e-3)


def test_advanced_phase_gives_a_positive_isf():
    frequency = 3.2e9
    kicks = 3e-9 + 5.2 / frequency * np.arange(3)
    t, reference, kicked = ring_pair(kicks, [0.02, 0.02, 0.02])
    _, shifts, period = jitter.kick_response(t, reference, kicked, kicks)
    assert np.all(shifts < 0)
    assert np.all(jitter.sensitivity(np.zeros(3), shifts, 1e-15, period) > 0)


def test_kicks_too_close_or_unsettled_fail():
    frequency = 3.2e9
    kicks = 3e-9 + 2.0 / frequency * np.arange(3)
    t, reference, kicked = ring_pair(kicks, [0.01] * 3)
    with pytest.raises(ValueError):
        jitter.kick_response(t, reference, kicked, kicks)
    kicks = 3e-9 + 5.2 / frequency * np.arange(3)
    t, reference, kicked = ring_pair(kicks, [0.01] * 3, stop=kicks[-1] + 1 / frequency)
    with pytest.raises(ValueError):
        jitter.kick_response(t, reference, kicked, kicks)


def test_a_slip_of_a_half_period_fails():
    frequency = 3.2e9
    kicks = 3e-9 + 5.2 / frequency * np.arange(3)
    t, reference, kicked = ring_pair(kicks, [0.0, np.pi, 0.0])
    with pytest.raises(ValueError):
        jitter.kick_response(t, reference, kicked, kicks)


def test_isf_rms_and_dc():
    phases = np.arange(32) / 32
    h = (np.cos(2 * np.pi * phases) + 0.1) / 20e-15
    rms, dc = jitter.isf_summary(phases, h, 20e-15)
    assert rms == pytest.approx(np.sqrt(0.5 + 0.01), rel=1e-2)
    assert dc == pytest.approx(0.1, abs=1e-3)
    with pytest.raises(ValueError):
        jitter.isf_summary(phases[:3], h[:3], 20e-15)
    with pytest.raises(ValueError):
        jitter.isf_summary(phases, h, 0.0)


def test_spans_of_uneven_samples_in_either_order():
    phases = np.array([0.1, 0.15, 0.5, 0.9])
    expected = np.array([0.125, 0.2, 0.375, 0.3])
    assert jitter.spans(phases) == pytest.approx(expected)
    assert jitter.spans(phases[::-1]) == pytest.approx(expected[::-1])
    assert np.sum(jitter.spans(phases)) == pytest.approx(1.0)


def test_spans_fail_on_garbled_phases():
    for phases in ([0.1, 0.2, 0.3], [0.1, 0.2, 0.2, 0.7], [0.1, 0.2, 0.5, 1.0], [-0.1, 0.2, 0.5, 0.7],
                   [0.1, np.nan, 0.5, 0.7]):
        with pytest.raises(ValueError):
            jitter.spans(np.array(phases))


def test_grid_mean_of_uneven_samples_is_their_span_weighted_mean():
    phases = np.array([0.9, 0.1, 0.15, 0.5])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    _, grid = jitter.on_grid(phases, values, 4096)
    assert np.mean(grid) == pytest.approx(np.sum(jitter.spans(phases) * values), rel=1e-5)
    # a plain mean of the samples would give 2.5
    assert np.mean(grid) == pytest.approx(2.65, rel=1e-5)
    with pytest.raises(ValueError):
        jitter.on_grid(phases, values[:3])


def test_isf_rms_and_dc_of_uneven_samples():
    # five samples crowded at 0.1 to 0.2 and one far off, where the plain mean would read 0.67
    phases = np.array([0.1, 0.125, 0.15, 0.175, 0.2, 0.7])
    h = np.array([1.0, 1.0, 1.0, 1.0, 1.0, -1.0]) / 10e-15
    weights = jitter.spans(phases)
    assert weights == pytest.approx([0.2125, 0.025, 0.025, 0.025, 0.2625, 0.45])
    rms, dc = jitter.isf_summary(phases, h, 10e-15)
    assert rms == pytest.approx(1.0)
    assert dc == pytest.approx(0.1)
    rms, dc = jitter.isf_summary(phases[::-1], -h[::-1], 10e-15)
    assert rms == pytest.approx(1.0)
    assert dc == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        jitter.isf_summary(phases, h[:5], 10e-15)
    with pytest.raises(ValueError):
        jitter.isf_summary(phases, np.where(h > 0, h, np.nan), 10e-15)


def test_reference_edge_jitter_of_a_white_floor():
    # -150 dBc/Hz at 100 MHz up to 50 MHz: sqrt(1e-15 / 1e8) / (2 pi) = 0.503 ps
    assert jitter.reference_edge_jitter(-150, 100e6) == pytest.approx(0.5033e-12, rel=1e-3)
    # 6 dB more floor doubles it, and the same floor at half the reference gives sqrt(2) times more
    assert jitter.reference_edge_jitter(-143.98, 100e6) == pytest.approx(2 * 0.5033e-12, rel=1e-3)
    assert jitter.reference_edge_jitter(-150, 50e6) == pytest.approx(np.sqrt(2) * 0.5033e-12, rel=1e-3)
    with pytest.raises(ValueError):
        jitter.reference_edge_jitter(float("nan"), 100e6)
    with pytest.raises(ValueError):
        jitter.reference_edge_jitter(-150, 0)


def test_reference_edge_jitter_matches_sampled_white_edges():
    # white edge errors of sigma sampled once a cycle have the floor's S_x
    sigma = jitter.reference_edge_jitter(-150, 100e6)
    density = jitter.sampled_white(sigma ** 2, 100e6)
    assert density == pytest.approx(jitter.reference_time_noise(np.array([1e6]), -150, 100e6)[0], rel=1e-9)


# frequency pushing

def test_pushing_is_the_slope_over_twice_the_shift():
    assert jitter.pushing(3.2e9, 3.2152e9, 1e-3) == pytest.approx(7.6e9)
    assert jitter.pushing(3.2152e9, 3.2e9, 1e-3) == pytest.approx(-7.6e9)
    assert jitter.pushing(3.2e9, 3.2152e9, 2e-3) == pytest.approx(3.8e9)


def test_pushing_fails_on_garbled_or_far_apart_rings():
    with pytest.raises(ValueError):
        jitter.pushing(float("nan"), 3.2e9, 1e-3)
    with pytest.raises(ValueError):
        jitter.pushing(3.2e9, -3.2e9, 1e-3)
    with pytest.raises(ValueError):
        jitter.pushing(3.2e9, 3.21e9, 0.0)
    with pytest.raises(ValueError, match="too far apart"):
        jitter.pushing(3.2e9, 3.4e9, 1e-3)


def test_white_frequency_noise_gives_its_known_phase_noise():
    # 100 Hz/rtHz of frequency noise is -83.0 dBc/Hz at 1 MHz, 10 log10(100^2 / (2 1e12))
    grid = np.array([1e5, 1e6, 1e7])
    frequency = np.logspace(3, 8, 26)
    term = jitter.pushing_term(frequency, np.full(26, 100.0), grid)
    spectrum = jitter.dco_time_noise(grid, 3.2e9, term, 0.0)
    assert jitter.dbc(spectrum, 3.2e9)[1] == pytest.approx(-83.01, abs=0.01)
    assert jitter.dbc(spectrum, 3.2e9)[0] - jitter.dbc(spectrum, 3.2e9)[2] == pytest.approx(40.0)


def test_pushing_term_follows_a_flicker_spectrum_between_its_points():
    frequency = np.logspace(3, 8, 11)
    grid = np.array([2e4, 3.3e5, 7e6])
    term = jitter.pushing_term(frequency, 1e5 / np.sqrt(frequency), grid)
    assert term == pytest.approx((2 * np.pi) ** 2 * 1e10 / grid, rel=1e-9)


def test_pushing_term_fails_outside_its_band_or_on_garbled_density():
    frequency = np.logspace(3, 8, 11)
    grid = np.array([1e4, 5e7])
    with pytest.raises(ValueError, match="cover"):
        jitter.pushing_term(frequency[3:], np.ones(8), grid)
    with pytest.raises(ValueError):
        jitter.pushing_term(frequency, np.full(11, np.nan), grid)
    with pytest.raises(ValueError):
        jitter.pushing_term(frequency[::-1], np.ones(11), grid)
    with pytest.raises(ValueError):
        jitter.pushing_term(frequency[:2], np.ones(2), grid)
