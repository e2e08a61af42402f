"""Known-answer tests of the DCO bench's slot, DAC-step and drift measurements."""

import numpy as np
import pytest

from benches import dco


def square(t, freq_of):
    """Differential /2 output whose frequency follows freq_of(t)."""
    phase = np.cumsum(freq_of(t)) * (t[1] - t[0])
    return np.sin(2 * np.pi * phase)


# slot frequencies

def test_slot_frequencies_read_each_slot_after_settling():
    t = np.linspace(0, 12e-9, 240001)
    starts = [0.0, 4e-9, 8e-9]
    out = square(t, lambda time: np.where(time < 4e-9, 1.0e9, np.where(time < 8e-9, 1.5e9, 2.0e9)))
    freqs = dco.slot_frequencies(t, out, starts, 4e-9, 1e-9)
    assert freqs == pytest.approx([1.0e9, 1.5e9, 2.0e9], rel=2e-3)


def test_slot_frequencies_skip_the_settling_part():
    t = np.linspace(0, 8e-9, 160001)
    # wrong frequency for the first 1.5 ns of the second slot
    out = square(t, lambda time: np.where((time > 4e-9) & (time < 5.5e-9), 3.0e9, 1.0e9))
    freqs = dco.slot_frequencies(t, out, [0.0, 4e-9], 4e-9, 1.6e-9)
    assert freqs == pytest.approx([1.0e9, 1.0e9], rel=2e-3)


def test_slot_frequencies_need_half_periods_in_the_window():
    t = np.linspace(0, 4e-9, 40001)
    out = square(t, lambda time: np.full_like(time, 0.3e9))
    with pytest.raises(ValueError):
        dco.slot_frequencies(t, out, [0.0], 4e-9, 1e-9)


# DAC step at the carries

def currents_with(steps):
    """Tail currents of a linear DAC of 1 uA a code, with the given step in LSB at each carry."""
    currents = {code: 1e-6 * code for code in (0, 511)}
    for code, step in steps.items():
        currents[code] = 1e-6 * code
        currents[code + 1] = 1e-6 * (code + step)
    return currents


def test_carry_steps_are_read_in_lsb():
    steps = dco.carry_steps_lsb(currents_with({127: 0.5, 255: 2.1, 383: 1.0}))
    assert steps[127] == pytest.approx(0.5)
    assert steps[255] == pytest.approx(2.1)
    assert steps[383] == pytest.approx(1.0)


def test_carry_steps_keep_the_sign_of_a_falling_step():
    steps = dco.carry_steps_lsb(currents_with({127: 1.0, 255: -2.7, 383: 1.0}))
    assert steps[255] == pytest.approx(-2.7)


def test_carry_steps_need_a_rising_dac():
    currents = currents_with({127: 1.0, 255: 1.0, 383: 1.0})
    currents[511] = 0.0
    with pytest.raises(ValueError):
        dco.carry_steps_lsb(currents)


def test_carry_steps_need_every_code():
    currents = currents_with({127: 1.0, 255: 1.0, 383: 1.0})
    del currents[256]
    with pytest.raises(KeyError):
        dco.carry_steps_lsb(currents)


# drift in codes

def test_drift_codes_move_up_when_the_dco_slows():
    # 500 ppm a code: 1% slower needs 20 codes more, 0.5% faster 10 codes less
    low, high = dco.drift_codes(1.0, [0.99, 1.005], 500.0)
    assert low == pytest.approx(-10.0)
    assert high == pytest.approx(20.0)


def test_drift_codes_in_either_order():
    assert dco.drift_codes(1.0, [1.005, 0.99], 500.0) == dco.drift_codes(1.0, [0.99, 1.005], 500.0)


def test_drift_codes_need_a_positive_gain():
    with pytest.raises(ValueError):
        dco.drift_codes(1.0, [0.99], 0.0)


# /2 check

def test_divides_cleanly_accepts_an_exact_half_and_rejects_extra_edges():
    t = np.linspace(0, 8e-9, 160001)
    ring = np.sin(2 * np.pi * 2e9 * t)
    good = np.sin(2 * np.pi * 1e9 * t + 0.3)
    assert dco.divides_cleanly(t, ring, good, [0.0, 4e-9], 4e-9, 1e-9) == [True, True]
    # a /2 that runs at the ring's rate in the second slot
    bad = np.where(t < 4e-9, good, np.sin(2 * np.pi * 2e9 * t + 0.3))
    assert dco.divides_cleanly(t, ring, bad, [0.0, 4e-9], 4e-9, 1e-9) == [True, False]


def test_divides_cleanly_needs_a_running_ring():
    t = np.linspace(0, 4e-9, 40001)
    with pytest.raises(ValueError):
        dco.divides_cleanly(t, np.full_like(t, 0.1), np.full_like(t, 0.1), [0.0], 4e-9, 1e-9)


# deck parameters

class Captured(Exception):
    pass


def declared(deck):
    names = set()
    for line in (dco.ROOT / "benches" / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(word.split("=")[0] for word in line.split()[1:])
    return names


def test_carry_sets_only_parameters_that_its_deck_declares(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    seen = {}

    def capture(text, folder, name):
        seen["text"] = text
        raise Captured

    monkeypatch.setattr(dco.ngspice, "run", capture)
    with pytest.raises(Captured):
        dco.carry(header, tmp_path / "cells.spice", tmp_path, 6)
    assert ".include" in seen["text"] and "dco_carry.sp" in seen["text"]
    line = next(line for line in seen["text"].splitlines() if line.startswith(".param "))
    values = dict(word.split("=") for word in line.split()[1:])
    assert set(values) <= declared("dco_carry.sp")
    assert (values["band0"], values["band1"], values["band2"]) == ("0", "1", "1")
    # the three step edges lie a period apart after the load edge
    assert float(values["tstop"]) == pytest.approx(float(values["first"]) + 4 * float(values["period"]))


def test_carry_deck_fails_without_its_data(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(dco.ngspice, "run", lambda text, folder, name: "")
    with pytest.raises(ValueError):
        dco.carry(header, tmp_path / "cells.spice", tmp_path, 6)
