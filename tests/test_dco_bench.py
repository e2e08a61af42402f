"""Known-answer tests of the DCO bench's measurements and its decks' parameters."""

from pathlib import Path

import numpy as np
import pytest

from benches import dco


def square(t, freq_of):
    """Differential /2 output whose frequency follows freq_of(t)."""
    phase = np.cumsum(freq_of(t)) * (t[1] - t[0])
    return np.sin(2 * np.pi * phase)


# reading a frequency

def test_half_period_of_a_ring_in_a_window():
    t = np.linspace(0, 12e-9, 240001)
    ring = square(t, lambda time: np.where(time < 6e-9, 2.0e9, 3.0e9))
    assert dco.half_period(t, ring, 1e-9, 6e-9) == pytest.approx(0.25e-9, rel=1e-3)
    assert dco.half_period(t, ring, 6.5e-9, 12e-9) == pytest.approx(1 / 6e9, rel=1e-3)


def test_half_period_needs_two_half_periods_in_the_window():
    t = np.linspace(0, 4e-9, 40001)
    ring = square(t, lambda time: np.full_like(time, 0.3e9))
    with pytest.raises(ValueError):
        dco.half_period(t, ring, 0.0, 3e-9)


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

def test_division_ratio_of_a_clean_half():
    t = np.linspace(0, 8e-9, 160001)
    ring = np.sin(2 * np.pi * 2e9 * t)
    divided = np.sin(2 * np.pi * 1e9 * t + 0.3)
    assert dco.division_ratio(t, ring, divided, 1e-9, 8e-9) == pytest.approx(2.0, rel=1e-3)
    dco.check_division(dco.division_ratio(t, ring, divided, 1e-9, 8e-9), "band 0, code 0")


def test_division_ratio_catches_a_factor_of_two_either_way():
    t = np.linspace(0, 8e-9, 160001)
    ring = np.sin(2 * np.pi * 2e9 * t)
    through = np.sin(2 * np.pi * 2e9 * t + 0.3)
    quarter = np.sin(2 * np.pi * 0.5e9 * t + 0.3)
    assert dco.division_ratio(t, ring, through, 1e-9, 8e-9) == pytest.approx(1.0, rel=1e-3)
    assert dco.division_ratio(t, ring, quarter, 1e-9, 8e-9) == pytest.approx(4.0, rel=1e-3)
    for divided in (through, quarter):
        with pytest.raises(ValueError, match="/2 divides by"):
            dco.check_division(dco.division_ratio(t, ring, divided, 1e-9, 8e-9), "band 0, code 0")


def test_division_ratio_catches_a_missed_toggle():
    t = np.linspace(0, 8e-9, 160001)
    ring = np.sin(2 * np.pi * 2e9 * t)
    # the /2 holds for one extra ring period at 3 ns, so its phase loses half a cycle
    phase = 1e9 * t - 0.5 * np.clip((t - 3e-9) / 0.5e-9, 0, 1)
    divided = np.sin(2 * np.pi * phase + 0.3)
    with pytest.raises(ValueError):
        dco.check_division(dco.division_ratio(t, ring, divided, 2e-9, 5e-9), "band 0, code 0")


def test_half_period_is_not_biased_by_duty():
    t = np.linspace(0, 10e-9, 200001)
    # 1 GHz, high for 35% of each period
    square = np.where((t * 1e9) % 1 < 0.35, 1.0, -1.0)
    for stop in (4.6e-9, 5.2e-9):
        assert dco.half_period(t, square, 0.1e-9, stop) == pytest.approx(0.5e-9, rel=1e-3)


def test_division_ratio_fails_on_a_dead_or_garbled_output():
    t = np.linspace(0, 4e-9, 40001)
    ring = np.sin(2 * np.pi * 2e9 * t)
    with pytest.raises(ValueError):
        dco.division_ratio(t, ring, np.full_like(t, 0.1), 0.0, 4e-9)
    garbled = np.sin(2 * np.pi * 1e9 * t)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        dco.division_ratio(t, ring, garbled, 0.0, 4e-9)
    with pytest.raises(ValueError):
        dco.division_ratio(t, ring, np.sin(2 * np.pi * 1e9 * t), 0.0, 0.6e-9)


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
    # the three step edges lie a period apart after the load edge, and the run ends an output period after the last
    last = float(values["first"]) + 3 * float(values["period"])
    assert last + 0.3e-9 < float(values["tstop"]) < last + 1.5e-9


def test_carry_deck_fails_without_its_data(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(dco.ngspice, "run", lambda text, folder, name: "")
    with pytest.raises(ValueError):
        dco.carry(header, tmp_path / "cells.spice", tmp_path, 6)


# band search and lock points

def tuning(band, code):
    """A band whose frequency grows as the tail current to the power 0.65, the DAC adding 52%."""
    return 0.5 * 1.2 ** band * (1 + 0.52 * code / 511) ** 0.65


def true_code(band, target):
    return 511 / 0.52 * ((target / (0.5 * 1.2 ** band)) ** (1 / 0.65) - 1)


def test_band_search_takes_the_nearest_code_256_in_either_order():
    curve = {(band, 256): 1.0 + 0.1 * band for band in range(8)}
    assert dco.band_search(curve, 1.31) == 3
    assert dco.band_search(curve, 1.29) == 3
    curve = {(band, 256): 1.7 - 0.1 * band for band in range(8)}
    assert dco.band_search(curve, 1.31) == 4


def test_code_estimate_from_three_readings_lies_within_two_codes():
    for target in (0.51, 0.58, 0.65):
        freqs = {code: tuning(0, code) for code in dco.CODES}
        assert dco.code_estimate(freqs, target) == pytest.approx(true_code(0, target), abs=2)


def test_code_estimate_outside_the_band_is_none():
    freqs = {code: tuning(0, code) for code in dco.CODES}
    assert dco.code_estimate(freqs, 0.49) is None
    assert dco.code_estimate(freqs, 0.70) is None


def test_code_estimate_needs_a_rising_band():
    with pytest.raises(ValueError):
        dco.code_estimate({0: 1.0, 256: 0.9, 511: 1.2}, 1.1)


def test_lock_code_and_fine_gain():
    code, kdco = dco.lock_code({100: 1.0, 116: 1.01, 132: 1.02}, 1.005)
    assert code == pytest.approx(108)
    assert kdco == pytest.approx(1e6 * 0.02 / 32 / 1.005)
    code, kdco = dco.lock_code({132: 1.02, 100: 1.0, 116: 1.01}, 1.015)
    assert code == pytest.approx(124)


def test_lock_code_outside_its_readings_is_none():
    code, kdco = dco.lock_code({100: 1.0, 116: 1.01, 132: 1.02}, 1.03)
    assert code is None and kdco > 0


def fake_band_run(calls):
    def band_run(header, netlist, folder, band, codes, tag):
        calls.append(codes)
        return {code: tuning(band, code) for code in codes}
    return band_run


def test_lock_point_reads_codes_16_apart_around_the_estimate(monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "band_run", fake_band_run(calls))
    curve = {(band, code): tuning(band, code) for band in range(8) for code in dco.CODES}
    band, code, kdco, readings = dco.lock_point(None, None, None, curve, 8, 0.8)
    assert band == dco.band_search(curve, 0.8)
    assert code == pytest.approx(true_code(band, 0.8), abs=0.5)
    slope = (tuning(band, calls[-1][2]) - tuning(band, calls[-1][0])) / 32
    assert kdco == pytest.approx(1e6 * slope / 0.8)
    assert calls[-1][2] - calls[-1][0] == 32 and calls[-1][0] <= code <= calls[-1][2]
    assert set(readings) == {(band, code) for code in calls[-1]} | {(band, code) for code in calls[0]}


def test_lock_point_moves_when_the_estimate_is_off(monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "band_run", fake_band_run(calls))
    curve = {(band, code): tuning(band, code) for band in range(8) for code in dco.CODES}
    # band search's readings 3% low, so the first estimate lies far above the lock code
    curve = {key: 0.97 * value for key, value in curve.items()}
    band, code, _, _ = dco.lock_point(None, None, None, curve, 16, 1.6)
    assert len(calls) == 2
    assert code == pytest.approx(true_code(band, 1.6), abs=0.5)


def test_lock_point_outside_the_band_has_no_code(monkeypatch):
    monkeypatch.setattr(dco, "band_run", fake_band_run([]))
    curve = {(band, code): tuning(band, code) for band in range(8) for code in dco.CODES}
    assert dco.lock_point(None, None, None, curve, 16, 10.0)[1:3] == (None, None)


# band and point decks through a stand-in for ngspice

def fake_ngspice(tmp_path, monkeypatch, name, divided_ghz):
    """Writes name with a 2 GHz ring and a /2 output at each of divided_ghz, as wrdata does."""
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n.param vdd_cml=1.8\n")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    seen = {}

    def run(text, folder, deck_name):
        seen["text"] = text
        line = next(line for line in text.splitlines() if line.startswith(".param "))
        values = {key: float(value) for key, value in (word.split("=") for word in line.split()[1:])}
        t = np.arange(values["tsave"], values["tstop"], 1e-12)
        rows = []
        for rate in divided_ghz:
            rows += [t, np.sin(2 * np.pi * 2e9 * t), t, np.sin(2 * np.pi * rate * 1e9 * t + 0.3)]
        np.savetxt(folder / name, np.column_stack(rows))
        return ""

    monkeypatch.setattr(dco.ngspice, "run", run)
    return header, seen


def test_band_run_reads_each_copy_and_sets_declared_parameters(tmp_path, monkeypatch):
    header, seen = fake_ngspice(tmp_path, monkeypatch, "band.txt", (1.0, 1.0, 1.0))
    freqs = dco.band_run(header, tmp_path / "cells.spice", tmp_path, 5, (0, 256, 511), "band_5")
    assert freqs == pytest.approx({0: 1.0, 256: 1.0, 511: 1.0}, rel=1e-3)
    line = next(line for line in seen["text"].splitlines() if line.startswith(".param "))
    values = dict(word.split("=") for word in line.split()[1:])
    assert set(values) <= declared("dco_band.sp")
    assert (values["band0"], values["band1"], values["band2"]) == ("1", "0", "1")
    assert (values["codea"], values["codeb"], values["codec"]) == ("0", "256", "511")


def test_band_run_fails_when_a_copy_does_not_divide_by_two(tmp_path, monkeypatch):
    header, _ = fake_ngspice(tmp_path, monkeypatch, "band.txt", (1.0, 2.0, 1.0))
    with pytest.raises(ValueError, match="/2 divides by 1.000 instead of 2 at band 5, code 256"):
        dco.band_run(header, tmp_path / "cells.spice", tmp_path, 5, (0, 256, 511), "band_5")


def test_point_fails_when_the_divider_does_not_divide_by_two(tmp_path, monkeypatch):
    header, seen = fake_ngspice(tmp_path, monkeypatch, "point.txt", (1.0,))
    assert dco.point_ghz(header, tmp_path / "cells.spice", tmp_path, 2, 230, "n8") == pytest.approx(1.0, rel=1e-3)
    line = next(line for line in seen["text"].splitlines() if line.startswith(".param "))
    assert set(word.split("=")[0] for word in line.split()[1:]) <= declared("dco_point.sp")
    header, _ = fake_ngspice(tmp_path, monkeypatch, "point.txt", (2 / 3,))
    with pytest.raises(ValueError, match="/2 divides by 3.0"):
        dco.point_ghz(header, tmp_path / "cells.spice", tmp_path, 2, 230, "n8")


def test_band_run_fails_without_its_data(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(dco.ngspice, "run", lambda text, folder, name: "")
    with pytest.raises((ValueError, FileNotFoundError)):
        dco.band_run(header, tmp_path / "cells.spice", tmp_path, 5, (0, 256, 511), "band_5")


# held DCO

def body(path, name):
    """Instance lines of one subcircuit, comments and blank lines left out."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith("*"):
            lines.append(" ".join(words))
    return lines


def bank_lines(lines):
    """The register bank: its flops and the kit buffers that drive the DAC's switches from them."""
    return [line for line in lines if line.split()[-1] == "sg13g2_dfrbp_1" or line.split()[-1].startswith("sg13g2_buf_")]


def test_held_dco_is_the_dco_without_its_register_bank():
    dco_lines = body(dco.ROOT / "spice" / "dco.sp", "dco")
    held_lines = body(dco.ROOT / "benches" / "dco_held.sp", "dco_held")
    bank = bank_lines(dco_lines)
    assert len(bank) == 12 + 18
    assert held_lines == [line for line in dco_lines if line not in bank]


def test_held_dco_ports_are_the_bank_outputs():
    bank = [line.split() for line in bank_lines(body(dco.ROOT / "spice" / "dco.sp", "dco"))]
    flops = [words for words in bank if words[-1] == "sg13g2_dfrbp_1"]
    drivers = [words for words in bank if words[-1] != "sg13g2_dfrbp_1"]
    driven = {words[2] for words in flops[:3]} | {words[1] for words in drivers}
    assert len(driven) == 3 + 18
    header = next(line.split() for line in (dco.ROOT / "benches" / "dco_held.sp").read_text().splitlines()
                  if line.startswith(".subckt"))
    assert driven <= set(header[2:])


def test_window_holds_three_half_periods_of_the_divider_at_the_slowest_band():
    # the slow corner ran at 0.61 of the guess in band 6 at code 0
    for band in range(8):
        start, stop = dco.window(band, 0)
        assert start == dco.START
        assert (stop - start) * 0.61 * dco.guess_ghz(band, 0) * 1e9 >= 1.5
