"""Known-answer tests of the divider restart run's measurement."""

import numpy as np
import pytest

from benches import loop_retarget

STEP = 1e-12
PERIOD = 625e-12


def square(time, rises, width):
    """1.2 V pulses of the given width starting at each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = 1.2
    return level


def run(fb_before=16, fb_after=12, hold=(36.3e-9, 46.35e-9), during=False, early=None):
    time = np.arange(0, 80e-9, STEP)
    clock = np.sin(2 * np.pi * (time - 0.1e-9) / PERIOD)
    ref = square(time, np.arange(6e-9, 80e-9, 10e-9), 5e-9)
    restart_b = np.full_like(time, 1.2)
    restart_b[(time >= hold[0]) & (time < hold[1])] = 0.0
    restart = square(time, [hold[0] - 1e-9], 10e-9)
    q1 = square(time, np.arange(0.1e-9, 80e-9, 2 * PERIOD), PERIOD)
    first_clock = 0.1e-9 + PERIOD * np.ceil((hold[1] - 0.1e-9) / PERIOD)
    before = [0.1e-9 + 0.3e-9 + PERIOD * fb_before * k for k in range(1, 4)]
    after = [first_clock + 0.3e-9 + PERIOD * fb_after * k for k in range(0, 4)]
    fb = square(time, before + after + ([40e-9] if during else []) + ([early] if early else []), 0.5e-9)
    return loop_retarget.restart_figures(time, ref, fb, clock, restart, restart_b, q1)


def test_first_edge_and_counts():
    figures = run()
    assert figures["release_ns"] == pytest.approx(46.35, abs=0.002)
    assert figures["release_after_ref_ps"] == pytest.approx(350, abs=2)
    assert figures["first_fb_against_ref_ps"] == pytest.approx(650, abs=3)
    assert figures["output_period_ps"] == pytest.approx(625, abs=1)
    assert figures["counts_before"] == [16, 16]
    assert figures["counts_after"] == [12, 12, 12]
    assert figures["edges_before_hold"] == 0


def test_a_wrong_count_shows_in_the_counts():
    assert run(fb_after=11)["counts_after"] == [11, 11, 11]
    assert run(fb_before=15)["counts_before"] == [15, 15]


def test_an_edge_between_the_change_and_the_hold_is_counted():
    assert run(hold=(37.3e-9, 46.35e-9), early=36.5e-9)["edges_before_hold"] == 1


def test_an_edge_in_restart_or_a_missing_restart_fails():
    with pytest.raises(ValueError, match="held"):
        run(during=True)
    with pytest.raises(ValueError, match="never"):
        run(hold=(90e-9, 95e-9))
