"""The single long run's settling figure and its deck's start error and length."""

import re

import numpy as np
import pytest

from benches import loop, loop_single


def test_settled_finds_the_first_cycle_held_to_the_end():
    errors = np.r_[[50e-12, 35e-12, -22e-12, 12e-12], np.full(25, 5e-12)]
    assert loop_single.settled(errors) == (3, 26)


def test_settled_reads_a_late_excursion_of_either_sign():
    for sign in (1, -1):
        errors = np.r_[np.full(30, 3e-12), [sign * 21e-12], np.full(22, 3e-12)]
        assert loop_single.settled(errors) == (31, 22)


def test_settled_fails_short_of_twenty_held_cycles():
    with pytest.raises(RuntimeError):
        loop_single.settled(np.r_[[50e-12], np.full(19, 5e-12)])


def test_settled_fails_on_a_missing_edge_or_no_errors():
    with pytest.raises(RuntimeError):
        loop_single.settled(np.r_[np.full(30, 5e-12), [np.nan]])
    with pytest.raises(ValueError):
        loop_single.settled([])


def test_transistor_deck_takes_the_start_error_and_the_length(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text, stop = loop.transistor_deck("header.spice", "cells.spice", 5, 377.0, 7, start=50e-12, cycles=80)
    assert re.search(r"^\.param .*\bstart=5e-11\b", text, re.MULTILINE)
    assert stop == pytest.approx(loop.SWITCH + 2e-9 + 81.6 * loop.REF_PERIOD)
    _, short = loop.transistor_deck("header.spice", "cells.spice", 5, 377.0, 7)
    assert short == pytest.approx(loop.SWITCH + 2e-9 + (loop.TRANSISTOR_CYCLES + 1.6) * loop.REF_PERIOD)
