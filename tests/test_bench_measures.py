"""Known-answer tests of the measurements that live in the benches."""

import numpy as np
import pytest

from benches import dco, divider, loop


# DCO carry kick

def copies(f255, f256, e1, e2, kick_up=0.0, kick_down=0.0, stop=20e-9):
    """Rising edges of the stepping copy a and the held copies b and c, with phase kicks in cycles."""

    def edges(phase_of):
        times = np.linspace(0, stop, 200001)
        phase = phase_of(times)
        index = np.nonzero(np.diff(np.floor(phase)) > 0)[0]
        rises = times[index + 1]
        return rises, np.floor(phase[index + 1])

    def stepping(t):
        return (f255 * t + (f256 - f255) * np.clip(t - e1, 0, e2 - e1)
                + kick_up * (t > e1 + 0.5e-9) + kick_down * (t > e2 + 0.5e-9))

    return {"a": edges(stepping), "b": edges(lambda t: f255 * t), "c": edges(lambda t: f256 * t)}


def test_carry_kick_is_zero_for_an_ideal_step():
    e1, e2, e3 = 3e-9, 7e-9, 11e-9
    up, down, f255, f256 = dco.carry_kick_ps((e1, e2, e3), copies(3.2e9, 3.201e9, e1, e2))
    assert abs(up) < 0.1 and abs(down) < 0.1
    assert f256 / f255 == pytest.approx(1.0003125, abs=2e-5)


def test_carry_kick_finds_the_kick_of_each_step_and_its_sign():
    e1, e2, e3 = 3e-9, 7e-9, 11e-9
    # a phase jump of 0.016 cycles at 3.2 GHz is 5 ps of output time
    up, down, _, _ = dco.carry_kick_ps((e1, e2, e3), copies(3.2e9, 3.201e9, e1, e2, kick_up=0.016))
    assert up == pytest.approx(5.0, abs=0.3) and abs(down) < 0.3
    up, down, _, _ = dco.carry_kick_ps((e1, e2, e3), copies(3.2e9, 3.201e9, e1, e2, kick_down=-0.016))
    assert down == pytest.approx(-5.0, abs=0.3) and abs(up) < 0.3


def test_carry_kick_needs_edges_around_each_clock():
    with pytest.raises(ValueError):
        dco.carry_kick_ps((3e-9, 7e-9, 30e-9), copies(3.2e9, 3.201e9, 3e-9, 7e-9))


# DCO lock point

def curve_of(start_ghz, ratio=1.18, span=1.28):
    return {(band, code): start_ghz * ratio ** band * (1 + (span - 1) * code / 511)
            for band in range(8) for code in dco.CODES}


def readings(curve, band):
    return {code: curve[(band, code)] for code in dco.CODES}


def test_band_search_picks_the_band_by_its_mid_code_and_the_estimate_interpolates():
    curve = curve_of(0.6)
    band = dco.band_search(curve, 1.6)
    mids = [curve[(b, 256)] for b in range(8)]
    assert band == int(np.argmin(np.abs(np.array(mids) - 1.6)))
    low, high = curve[(band, 0)], curve[(band, 511)]
    assert low < 1.6 < high
    expected = np.interp(1.6, [curve[(band, c)] for c in dco.CODES], dco.CODES)
    assert dco.code_estimate(readings(curve, band), 1.6) == pytest.approx(expected)


def test_code_estimate_gives_no_code_outside_the_band():
    curve = curve_of(0.85)
    band = dco.band_search(curve, 0.8)
    assert band == 0 and dco.code_estimate(readings(curve, band), 0.8) is None


def test_code_estimate_refuses_a_falling_band():
    curve = curve_of(0.6)
    curve[(3, 511)] = curve[(3, 0)] * 0.9
    with pytest.raises(ValueError):
        dco.code_estimate(readings(curve, 3), curve[(3, 256)])


# divider modulus loop

def test_modulus_loop_is_the_delay_from_the_launching_clock_edge():
    t = np.linspace(0, 40e-9, 40001)
    period = 1.25e-9
    clock_edges = np.arange(0, 40e-9, period) + 0.1e-9
    first_cell = np.sin(2 * np.pi * (t - 0.3e-9) / (2 * period))
    # the request falls 0.6 ns after the clock edge before each first-cell rise, after start-up
    rises = 0.3e-9 + np.arange(16) * 2 * period
    request = np.ones_like(t)
    for rise in rises[rises > 13e-9]:
        launch = clock_edges[clock_edges < rise][-1]
        request[(t > launch + 0.6e-9) & (t < launch + 0.9e-9)] = 0.0
    assert divider.modulus_loop(t, clock_edges, first_cell, request) == pytest.approx(0.6e-9, abs=0.05e-9)


# loop detector value

def test_detector_value_reads_signed_half_lsb():
    vdd = 1.2
    rows = []
    for bits in ((0, 1, 1, 1), (1, 0, 0, 1), (0, 0, 0, 1), (1, 1, 1, 1)):
        row = np.zeros(9)
        row[1:9:2] = np.array(bits) * vdd
        rows.append(row)
    import os
    os.environ["SIGNOFF_VDD"] = str(vdd)
    assert list(loop.detector_value(np.array(rows), 1)) == [7, -7, 1, -1]
