"""Known-answer tests of the transistor run's sign judge and figures."""

import numpy as np
import pytest

from benches import loop
from measure import wave


# the judge

def test_a_correction_against_the_error_is_a_sign_error():
    errors = np.array([6.0, -6.0, 14.0, -14.0]) * 1e-12
    assert wave.sign_errors(errors, np.array([0.1, -0.1, 0.3, -0.3]), 0.0) == 0
    assert wave.sign_errors(errors, np.array([-0.1, -0.1, 0.3, 0.3]), 0.0) == 2


def test_no_dead_band_beyond_the_detector_zero():
    # with the detector's zero at +2 ps, an error of 1 ps reads either way, and 3 ps must rise
    errors = np.array([1.0, 3.0, -0.5]) * 1e-12
    assert wave.sign_errors(errors, np.array([-0.1, 0.1, -0.1]), 2e-12) == 0
    assert wave.sign_errors(errors, np.array([-0.1, -0.1, -0.1]), 2e-12) == 1
    assert wave.sign_errors(errors, np.array([-0.1, 0.1, 0.1]), 2e-12) == 1


def test_the_zero_works_on_either_side():
    errors = np.array([-1.0, -3.0, 0.5]) * 1e-12
    assert wave.sign_errors(errors, np.array([0.1, -0.1, 0.1]), -2e-12) == 0
    assert wave.sign_errors(errors, np.array([0.1, 0.1, 0.1]), -2e-12) == 1
    assert wave.sign_errors(errors, np.array([0.1, -0.1, -0.1]), -2e-12) == 1


def test_no_correction_counts_as_wrong():
    assert wave.sign_errors(np.array([5e-12]), np.array([0.0]), 0.0) == 1


def test_the_judge_refuses_garbled_input():
    with pytest.raises(ValueError, match="one length"):
        wave.sign_errors(np.array([5e-12, 6e-12]), np.array([0.1]), 0.0)
    with pytest.raises(ValueError, match="not finite"):
        wave.sign_errors(np.array([5e-12, np.nan]), np.array([0.1, 0.1]), 0.0)
    with pytest.raises(ValueError, match="not finite"):
        wave.sign_errors(np.array([5e-12]), np.array([0.1]), np.nan)
    with pytest.raises(ValueError, match="one length"):
        wave.sign_errors(np.array([]), np.array([]), 0.0)


def test_the_filter_move_is_the_word_less_the_held_integral():
    moves = loop.filter_moves([377.5625, 377.1875, 377.3438], [377.3438, 377.3438, 377.3438])
    assert list(moves) == pytest.approx([0.21875, -0.15625, 0.0])
    with pytest.raises(ValueError, match="each cycle"):
        loop.filter_moves([377.5, 377.6], [377.5])


def test_the_written_code_must_follow_the_word():
    words = np.array([377.25, 377.25, 377.984375, 378.0, 511.0])
    assert loop.code_slips([377, 378, 378, 378, 511], words) == 0
    assert loop.code_slips([376, 379, 377, 380, 511], words) == 3
    with pytest.raises(ValueError, match="each cycle"):
        loop.code_slips([377], words)
    with pytest.raises(ValueError, match="not finite"):
        loop.code_slips([377, np.nan, 378, 378, 511], words)


def test_cycle_readings_read_after_each_edge_and_flag_the_end():
    t = np.linspace(0, 40e-9, 4001)
    values = np.floor(t / 10e-9)
    readings, inside = loop.cycle_readings(t, values, [0.0, 10e-9, 20e-9, 35e-9])
    assert list(readings[:3]) == [0.0, 1.0, 2.0]
    assert list(inside) == [True, True, True, False]


# the figures of a synthetic transistor run

VDD, VDD_CML = 1.2, 1.8
RELEASE = 30e-9


def square(t, rises, high, width, edge=20e-12):
    """A clock of linear edges that rises at each of rises and stays high for width."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise + edge / 2) / edge, 0, 1) * np.clip((rise + width - t + edge / 2) / edge, 0, 1))
    return high * v


def steps(t, times, values):
    """values[k] from times[k] on, values[0] before."""
    return np.asarray(values, dtype=float)[np.clip(np.searchsorted(times, t, side="right") - 1, 0, None)]


def synthetic_run(errors_ps, words, held, codes):
    cycles = len(errors_ps)
    t = np.arange(0, RELEASE + cycles * 10e-9 + 6e-9, 2e-12)
    ref_rises = RELEASE + 10e-9 * np.arange(-1, cycles + 1)
    errors = np.concatenate([[0.0], np.asarray(errors_ps) * 1e-12, [0.0]])
    fb_rises = ref_rises + errors
    clk_rises = np.concatenate([np.linspace(a, b, 17)[:-1] for a, b in zip(fb_rises[:-1], fb_rises[1:])]
                               + [[fb_rises[-1]]])
    # each cycle's logic outputs change 5.3 ns after its compare, as after the falling edge and d_cosim
    changes = RELEASE + 10e-9 * np.arange(cycles) + 5.3e-9
    d2 = [1 if error > 0 else -1 for error in errors_ps]
    bits = [[(value >> bit) & 1 for value in np.array(d2) & 15] for bit in (3, 2, 1, 0)]
    columns = [square(t, ref_rises, VDD, 5e-9), square(t, fb_rises, VDD, 5e-9),
               square(t, clk_rises, VDD, 0.3e-9), np.full_like(t, -5e-3), np.full_like(t, -2e-3),
               np.zeros_like(t), np.zeros_like(t)]
    columns += [VDD * steps(t, changes, bit) for bit in bits]
    columns += [np.full_like(t, RELEASE), np.zeros_like(t)]
    columns += [steps(t, changes, codes), steps(t, changes, words), steps(t, changes, held)]
    data = np.empty((len(t), 2 * len(columns)))
    for index, column in enumerate(columns):
        data[:, 2 * index] = t
        data[:, 2 * index + 1] = column
    return data


ERRORS_PS = [12.0, 8.0, 3.0, -2.0, -6.0, 30.0]
WORDS = [377.5, 377.75, 377.875, 377.625, 377.375, 377.5]
HELD = [377.0, 377.0625, 377.125, 377.875, 377.875, 377.0]
CODES = [377, 378, 377, 378, 377, 378]


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDD_CML", str(VDD_CML))


def test_transistor_figures_of_a_known_run(supplies):
    data = synthetic_run(ERRORS_PS, WORDS, HELD, CODES)
    figures = loop.transistor_figures(data, RELEASE, 140.0, data[-1, 0], 0.0)
    assert figures["errors"][:6] * 1e12 == pytest.approx(ERRORS_PS, abs=0.01)
    assert figures["count"] == 0
    assert figures["judged"] == 5
    assert figures["signs"] == 0 and figures["slips"] == 0
    assert figures["power"] == pytest.approx(5e-3 * VDD + 2e-3 * VDD_CML, rel=1e-6)
    assert figures["jitter"] < 0.1e-12


def test_a_move_against_an_in_lock_error_counts_and_one_outside_lock_does_not(supplies):
    words = list(WORDS)
    words[4] = 378.0      # error -6 ps, word above the held integral
    words[5] = 376.75     # error 30 ps, outside the lock window
    figures = loop.transistor_figures(synthetic_run(ERRORS_PS, words, HELD, [377, 378, 377, 378, 378, 377]),
                                      RELEASE, 140.0, 1.0, 0.0)
    assert figures["signs"] == 1 and figures["slips"] == 0


def test_a_code_that_leaves_the_word_counts(supplies):
    codes = list(CODES)
    codes[1] = 379
    figures = loop.transistor_figures(synthetic_run(ERRORS_PS, WORDS, HELD, codes), RELEASE, 140.0, 1.0, 0.0)
    assert figures["slips"] == 1 and figures["signs"] == 1


def test_the_detector_zero_exempts_only_errors_between_it_and_zero(supplies):
    words = list(WORDS)
    words[2] = 376.875    # error 3 ps, word below the held integral
    data = synthetic_run(ERRORS_PS, words, HELD, [377, 378, 376, 378, 377, 378])
    assert loop.transistor_figures(data, RELEASE, 140.0, 1.0, 4e-12)["signs"] == 0
    assert loop.transistor_figures(data, RELEASE, 140.0, 1.0, 2e-12)["signs"] == 1
    assert loop.transistor_figures(data, RELEASE, 140.0, 1.0, -4e-12)["signs"] == 1


def test_a_run_with_no_cycle_in_lock_fails(supplies):
    data = synthetic_run([40.0, 35.0, 30.0], [378.0] * 3, [377.0] * 3, [378] * 3)
    with pytest.raises(RuntimeError, match="no cycle"):
        loop.transistor_figures(data, RELEASE, 140.0, 1.0, 0.0)
