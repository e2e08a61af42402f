"""Known-answer tests of the pd_gain bench's measurements."""

import numpy as np
import pytest

from benches import pd_gain

DECK = "* title\n.param code=8 period=4n first=1n tstep=1p\nvdd vdd 0 {vdd}\n"


def test_set_params_writes_each_value_once():
    text = pd_gain.set_params(DECK, {"code": 7, "period": 2.5e-9})
    assert ".param code=7 period=2.5e-09 first=1n tstep=1p" in text
    assert "vdd vdd 0 {vdd}" in text


def test_set_params_refuses_a_name_the_deck_lacks_or_repeats():
    with pytest.raises(ValueError):
        pd_gain.set_params(DECK, {"cycles": 9})
    with pytest.raises(ValueError):
        pd_gain.set_params(DECK + ".param code=3\n", {"code": 1})


def test_per_cycle_takes_the_first_edge_of_each_period():
    edges = [1.2e-9, 1.9e-9, 5.3e-9, 9.1e-9]
    picked = pd_gain.per_cycle(edges, 1e-9, 4e-9, 3, "ya")
    assert picked == pytest.approx([1.2e-9, 5.3e-9, 9.1e-9])


def test_per_cycle_fails_on_a_missing_cycle():
    with pytest.raises(ValueError):
        pd_gain.per_cycle([1.2e-9, 9.1e-9], 1e-9, 4e-9, 3, "ya")
    with pytest.raises(ValueError):
        pd_gain.per_cycle([1.2e-9, 5.3e-9], 1e-9, 4e-9, 3, "ya")


def test_gain2_is_the_slope_of_the_output_difference_with_its_sign():
    inputs = np.array([-12, -6, 0, 6, 12]) * 1e-12
    ya = 2e-9 + 3.5 * inputs
    yb = 2e-9 - 3.5 * inputs
    assert pd_gain.gain2(inputs, ya, yb) == pytest.approx(7.0)
    assert pd_gain.gain2(inputs, yb, ya) == pytest.approx(-7.0)
    assert pd_gain.gain2(inputs, ya, 2e-9 + 0 * inputs) == pytest.approx(3.5)


def test_gain2_fails_on_short_or_broken_input():
    inputs = np.array([-6, 0, 6]) * 1e-12
    with pytest.raises(ValueError):
        pd_gain.gain2(inputs[:2], inputs[:2], inputs[:2])
    with pytest.raises(ValueError):
        pd_gain.gain2(inputs, [1e-9, np.nan, 1e-9], inputs)
    with pytest.raises(ValueError):
        pd_gain.gain2(inputs, inputs[:2], inputs)


def geometric(start=3.5, ratio=1.1):
    return {code: start * ratio ** code for code in range(16)}


def test_choose_code_meets_tau_over_8_ps_and_counts_the_codes_left():
    # tau / 8 ps = 6.8, which 3.5 * 1.1^7 = 6.82 meets best
    assert pd_gain.choose_code(geometric(), 54.4e-12) == (7, 7, 8)
    # a longer tau needs more gain and leaves fewer codes above: 9.35 lies nearer 9.08 than 9.99
    assert pd_gain.choose_code(geometric(), 74.8e-12) == (10, 10, 5)


def test_choose_code_does_not_depend_on_the_order_of_the_codes():
    gains = geometric()
    reversed_gains = dict(reversed(list(gains.items())))
    assert pd_gain.choose_code(reversed_gains, 40e-12) == pd_gain.choose_code(gains, 40e-12)


def test_choose_code_lands_on_an_end_with_no_codes_left():
    assert pd_gain.choose_code(geometric(), 200e-12) == (15, 15, 0)
    assert pd_gain.choose_code(geometric(), 10e-12) == (0, 0, 15)


def test_choose_code_fails_on_a_missing_or_bad_code():
    gains = geometric()
    del gains[4]
    with pytest.raises(ValueError):
        pd_gain.choose_code(gains, 54e-12)
    gains = geometric()
    gains[3] = -1.0
    with pytest.raises(ValueError):
        pd_gain.choose_code(gains, 54e-12)
    gains[3] = float("nan")
    with pytest.raises(ValueError):
        pd_gain.choose_code(gains, 54e-12)


def test_largest_gain_step_finds_the_worst_neighbours():
    gains = geometric()
    assert pd_gain.largest_gain_step(gains) == pytest.approx(0.1)
    gains[9] = gains[8] * 1.25
    assert pd_gain.largest_gain_step(gains) == pytest.approx(0.25)
    gains = geometric()
    gains[15] = gains[14] * 0.7
    assert pd_gain.largest_gain_step(gains) == pytest.approx(0.3)


def test_steps_are_positive_on_both_sides_for_ordered_thresholds():
    up = np.array([1.5, 9.5, 17.5, 24.5]) * 1e-12
    dn = np.array([-1.5, -9.5, -18.5, -26.5]) * 1e-12
    assert pd_gain.steps(up, dn) * 1e12 == pytest.approx([8, 8, 7, 8, 9, 8])


def test_steps_fail_without_four_thresholds_a_side():
    with pytest.raises(ValueError):
        pd_gain.steps([1e-12, 2e-12, 3e-12], [0, 0, 0, 0])


def test_fine_run_spans_the_coarse_threshold_at_its_step():
    values = pd_gain.fine_run(9.5e-12, 0.1e-12, 0.7e-12)
    assert values["tstart"] == pytest.approx(8.8e-12)
    assert values["tstep"] == pytest.approx(0.1e-12)
    assert values["cycles"] == 15
    assert values["period"] == pd_gain.STEP_RUN["period"]
    assert values["first"] == pd_gain.STEP_RUN["first"]
    below = pd_gain.fine_run(-9.5e-12, 0.25e-12, 1e-12)
    assert below["tstart"] == pytest.approx(-10.5e-12)
    assert below["cycles"] == 9


def test_fine_run_refuses_a_missing_threshold_or_a_step_past_its_span():
    with pytest.raises(ValueError):
        pd_gain.fine_run(float("nan"))
    with pytest.raises(ValueError):
        pd_gain.fine_run(1e-12, 0, 0.7e-12)
    with pytest.raises(ValueError):
        pd_gain.fine_run(1e-12, 1e-12, 0.5e-12)


def test_output_difference_interpolates_with_its_sign():
    inputs = np.array([-2, -1, 0, 1, 2]) * 1e-12
    ya = 1e-9 + 3.0 * inputs
    yb = 1e-9 - 3.5 * inputs
    assert pd_gain.output_difference(inputs, ya, yb, 1.5e-12) == pytest.approx(9.75e-12)
    assert pd_gain.output_difference(inputs, yb, ya, 1.5e-12) == pytest.approx(-9.75e-12)
    assert pd_gain.output_difference(inputs, ya, yb, -0.5e-12) == pytest.approx(-3.25e-12)


def test_output_difference_fails_outside_the_sweep_or_on_broken_input():
    inputs = np.array([0, 1, 2]) * 1e-12
    with pytest.raises(ValueError):
        pd_gain.output_difference(inputs, inputs, 0 * inputs, 2.5e-12)
    with pytest.raises(ValueError):
        pd_gain.output_difference(inputs, inputs[:2], inputs, 1e-12)
    with pytest.raises(ValueError):
        pd_gain.output_difference(inputs[::-1], inputs, inputs, 1e-12)
