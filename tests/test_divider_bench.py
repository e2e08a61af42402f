"""Known-answer tests of the divider bench's count and feedback timing."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import divider

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def write_run(folder, modulus, fb_starts, high_periods=4, stop=56e-9):
    """A divider run as the bench writes it: a clock of N x 100 MHz and fb rising at the given edges."""
    period = 1 / (modulus * 100e6)
    time = np.arange(0, stop, 1e-12)
    clock = 0.3 * np.sign(np.sin(2 * np.pi * (time - 0.2e-9) / period) + 1e-9)
    fb = np.zeros_like(time)
    highs = high_periods if isinstance(high_periods, list) else [high_periods] * len(fb_starts)
    for index, high in zip(fb_starts, highs):
        rise = 0.2e-9 + index * period + 50e-12
        fb[(time >= rise) & (time < rise + high * period)] = VDD
    rows = np.column_stack([time, clock, fb, clock, np.full_like(time, 1.8)])
    np.savetxt(Path(folder) / "divider.txt", rows, fmt="%.6e")
    return period


def test_a_right_count_gives_no_error_and_the_feedback_timing(tmp_path):
    period = write_run(tmp_path, 10, range(0, 60, 10))
    errors, high, fb_period, clock_period, counted, loop = divider.measure(tmp_path, 10, VDD)
    assert errors == 0
    assert counted >= divider.PERIODS
    assert fb_period == pytest.approx(10e-9, rel=1e-3)
    assert clock_period == pytest.approx(period, rel=1e-3)
    assert high == pytest.approx(4 * period, rel=0.02)
    assert loop is None


@pytest.mark.parametrize("highs", [[4, 4, 3, 5, 4, 4], [4, 4, 5, 3, 4, 4]])
def test_the_shortest_feedback_high_time_is_reported_in_either_order(tmp_path, highs):
    write_run(tmp_path, 10, list(range(0, 60, 10)), high_periods=highs)
    _, high, *_ = divider.measure(tmp_path, 10, VDD)
    assert high == pytest.approx(3e-9, rel=0.02)


def test_one_long_period_is_one_error(tmp_path):
    # the period from clock edge 20 holds 11 clock periods, every other one 10
    starts = [0, 10, 20, 31, 41, 51]
    write_run(tmp_path, 10, starts)
    errors, *_ = divider.measure(tmp_path, 10, VDD)
    assert errors == 1


def test_a_count_of_half_the_modulus_is_wrong_in_every_period(tmp_path):
    write_run(tmp_path, 12, range(0, 70, 6), high_periods=2)
    errors, _, fb_period, _, counted, _ = divider.measure(tmp_path, 12, VDD)
    assert errors == counted
    assert fb_period == pytest.approx(5e-9, rel=1e-3)


def test_too_few_feedback_periods_fail(tmp_path):
    write_run(tmp_path, 10, range(0, 60, 10), stop=25e-9)
    with pytest.raises(ValueError):
        divider.measure(tmp_path, 10, VDD)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        divider.measure(tmp_path, 10, VDD)


def test_a_garbled_run_fails(tmp_path):
    shutil.copy(CASES / "divider_garbled.txt", tmp_path / "n10.txt")
    with pytest.raises(ValueError):
        divider.measure(tmp_path, 10, VDD)


def test_program_bits_give_every_modulus():
    for modulus in range(8, 16):
        bits = divider.program_bits(modulus)
        assert 8 + 4 * bits["b2"] + 2 * bits["b1"] + bits["b0"] == modulus and bits["b16"] == 0
    assert divider.program_bits(16) == {"b0": 0, "b1": 0, "b2": 0, "b16": 1}


def test_the_first_feedback_period_of_the_run_is_start_up(tmp_path):
    # the first period, from edge 41 to 55, holds 14 clock periods; the count starts at edge 55
    write_run(tmp_path, 10, [41, 55, 65, 75, 85, 95, 105], stop=112e-9)
    errors, _, _, _, counted, _ = divider.measure(tmp_path, 10, VDD)
    assert errors == 0 and counted == 5
    write_run(tmp_path, 10, [41, 51, 65, 75, 85, 95, 105], stop=112e-9)
    errors, *_ = divider.measure(tmp_path, 10, VDD)
    assert errors == 1
