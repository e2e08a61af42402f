"""Known-answer tests of the bias start-up run's timing and measurement."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import bias_startup

CASES = Path(__file__).parent / "cases" / "bias_startup"
FINAL = 0.48
TAU = 0.33e-6
START = 0.5e-6


def charging(time, final=FINAL, tau=TAU, start=START):
    """A filter charging from 0 at start towards final."""
    return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def write_lines(path, time, columns):
    rows = [" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def write_ring(path, time, frequency):
    rows = [f"{t:.12e} {np.sin(2 * np.pi * frequency * t):.6e}" for t in time]
    path.write_text("\n".join(rows) + "\n")


def test_sequencer_cycles_of_the_logic():
    assert bias_startup.sequencer_cycles(bias_startup.SEQUENCER.read_text()) == (360, 3, 64)


def test_sequencer_cycles_follow_the_wait_and_fail_on_a_missing_or_doubled_parameter():
    text = bias_startup.SEQUENCER.read_text()
    assert bias_startup.sequencer_cycles(text.replace("BIAS_TIME_CONSTANTS = 8", "BIAS_TIME_CONSTANTS = 1"))[0] == 45
    with pytest.raises(ValueError):
        bias_startup.sequencer_cycles(text.replace("SETTLE_CYCLES", "SETTLING_CYCLES"))
    with pytest.raises(ValueError):
        bias_startup.sequencer_cycles(text.replace("COARSE_CYCLES = 64", "COARSE_CYCLES = sixty"))
    with pytest.raises(ValueError):
        bias_startup.sequencer_cycles(text + "\nlocalparam int SETTLE_CYCLES = 4;\n")


def test_count_times_match_the_logic_model():
    # The logic model, released just after its rising edge at 60 ns, shows band search from 2715 ns
    # and band 4 from the falling edge at 2755 ns (bias_wait case, typical parameters).
    times = bias_startup.count_times(55e-9, 264, 3, 64, first_rise=10e-9)
    assert times["release"] == pytest.approx(60e-9, abs=1e-12)
    assert times["band_load"] == pytest.approx(2755.2e-9, abs=1e-12)
    assert times["gate_open"] == pytest.approx(2795e-9, abs=1e-12)
    assert times["gate_close"] - times["gate_open"] == pytest.approx(640e-9, abs=1e-12)


def test_count_times_after_the_ramp():
    times = bias_startup.count_times(0.5e-6, 264, 3, 64)
    assert times["release"] == pytest.approx(502.5e-9, abs=1e-12)
    assert times["gate_open"] == pytest.approx(3237.5e-9, abs=1e-12)
    assert times["gate_close"] == pytest.approx(3877.5e-9, abs=1e-12)
    short = bias_startup.count_times(0.5e-6, 32, 3, 64)
    assert times["gate_open"] - short["gate_open"] == pytest.approx(2.32e-6, abs=1e-12)
    with pytest.raises(ValueError):
        bias_startup.count_times(0.5e-6, 0, 3, 64)


def test_deviation_of_a_charging_line():
    time = np.arange(0, 4e-6, 1e-9)
    line = charging(time)
    assert bias_startup.deviation(time, line, FINAL, START + 8 * TAU) == pytest.approx(-np.exp(-8), rel=1e-3)
    assert bias_startup.deviation(time, line, FINAL, START + TAU) == pytest.approx(-np.exp(-1), rel=1e-3)
    # twice the time constant leaves 50 times the error at the same time
    slow = charging(time, tau=2 * TAU)
    assert bias_startup.deviation(time, slow, FINAL, START + 8 * TAU) == pytest.approx(-np.exp(-4), rel=1e-3)


def test_deviation_above_the_final_value_is_positive():
    time = np.arange(0, 4e-6, 1e-9)
    line = FINAL * (1 + 0.05 * np.exp(-time / TAU))
    assert bias_startup.deviation(time, line, FINAL, TAU) == pytest.approx(0.05 * np.exp(-1), rel=1e-3)


def test_settle_time_of_a_charging_line():
    time = np.arange(0, 4e-6, 1e-9)
    expected = START + TAU * np.log(100)
    assert bias_startup.settle_time(time, charging(time), FINAL) == pytest.approx(expected, abs=1.5e-9)
    assert bias_startup.settle_time(time, charging(time, tau=2 * TAU), FINAL) == pytest.approx(
        START + 2 * TAU * np.log(100), abs=1.5e-9)
    assert bias_startup.settle_time(time, np.full_like(time, FINAL), FINAL) == 0.0


def test_settle_time_reads_the_last_excursion_of_either_sign():
    time = np.arange(0, 2e-6, 1e-9)
    for sign in (1, -1):
        line = np.full_like(time, FINAL)
        line[1200] = FINAL * (1 + sign * 0.02)
        assert bias_startup.settle_time(time, line, FINAL) == pytest.approx(time[1201])


def test_settle_time_fails_on_a_line_that_has_not_settled_or_garbled_samples():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(ValueError):
        bias_startup.settle_time(time, charging(time), FINAL)
    line = charging(time, start=0)
    line[100] = np.nan
    with pytest.raises(ValueError):
        bias_startup.settle_time(time, line, FINAL)
    with pytest.raises(ValueError):
        bias_startup.settle_time(time[:-1], line, FINAL)
    with pytest.raises(ValueError):
        bias_startup.settle_time(time, charging(time, start=0), 0.0)


def test_line_at_fails_outside_the_trace_or_on_time_running_back():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        bias_startup.line_at(time, charging(time), 1.5e-6)
    with pytest.raises(ValueError):
        bias_startup.line_at(time[::-1], charging(time), 0.5e-6)


def test_ring_frequency_through_a_window():
    time = np.arange(0, 60e-9, 5e-12)
    ring = np.sin(2 * np.pi * 2.37e9 * time)
    assert bias_startup.ring_frequency(time, ring, 10e-9, 50e-9) == pytest.approx(2.37e9, rel=1e-4)
    # a ring that slows halfway reads between its two rates
    chirp = np.sin(2 * np.pi * np.where(time < 30e-9, 2.37e9 * time, 2.37e9 * 30e-9 + 1.185e9 * (time - 30e-9)))
    assert bias_startup.ring_frequency(time, chirp, 10e-9, 50e-9) == pytest.approx(1.7775e9, rel=1e-2)


def test_ring_frequency_fails_where_the_ring_does_not_run():
    time = np.arange(0, 60e-9, 5e-12)
    ring = np.where(time < 40e-9, np.sin(2 * np.pi * 2.37e9 * time), 0.0)
    with pytest.raises(ValueError):
        bias_startup.ring_frequency(time, ring, 10e-9, 50e-9)
    with pytest.raises(ValueError):
        bias_startup.ring_frequency(time, np.full_like(time, -0.2), 10e-9, 50e-9)
    with pytest.raises(ValueError):
        bias_startup.ring_frequency(time, ring, 30e-9, 20e-9)


def test_worst_in_both_orders():
    assert bias_startup.worst({"vstat": -0.02, "vpl": 0.01}) == ("vstat", -0.02)
    assert bias_startup.worst({"vpl": 0.01, "vstat": -0.02}) == ("vstat", -0.02)
    assert bias_startup.worst({"vcas": 0.03, "vstat": -0.02}) == ("vcas", 0.03)
    assert bias_startup.worst({"vstat": -0.02, "vcas": 0.03}) == ("vcas", 0.03)
    with pytest.raises(ValueError):
        bias_startup.worst({})


def test_read_lines_fails_on_a_garbled_short_or_missing_file(tmp_path):
    with pytest.raises(ValueError):
        bias_startup.read_lines(CASES / "lines_garbled.txt")
    with pytest.raises(ValueError):
        bias_startup.read_lines(CASES / "lines_nine.txt")
    with pytest.raises(ValueError):
        bias_startup.read_lines(tmp_path / "lines.txt")


def test_figures_of_two_synthetic_runs(tmp_path):
    times = bias_startup.count_times(0.5e-6, 264, 3, 64)
    ramp, settled = tmp_path / "ramp", tmp_path / "settled"
    ramp.mkdir()
    settled.mkdir()
    finals = (0.48, 0.48, 0.437, 0.898, 0.934, 0.839, 0.643, 0.756, 1.2, 1.8)

    time = np.arange(0, 3.88e-6, 1e-9)
    columns = [np.full_like(time, value) for value in finals]
    columns[0] = charging(time)
    columns[4] = np.full_like(time, finals[4] * 1.004)
    write_lines(ramp / "lines.txt", time, columns)
    reference_time = np.arange(0, 1.5e-6, 1e-9)
    write_lines(settled / "lines.txt", reference_time, [np.full_like(reference_time, value) for value in finals])

    ring_time = np.arange(3.2e-6, 3.88e-6, 20e-12)
    write_ring(ramp / "ring.txt", ring_time, 2.36e9)
    write_ring(settled / "ring.txt", np.arange(0.9e-6, 1.5e-6, 20e-12), 2.37e9)

    result = bias_startup.figures(ramp, settled, times)
    assert result["final"]["vstat"] == pytest.approx(0.48)
    assert result["at_gate"]["vstat"] == pytest.approx(-np.exp(-(times["gate_open"] - START) / TAU), rel=1e-3)
    assert result["at_gate"]["vpl"] == pytest.approx(0.004, rel=1e-6)
    assert result["at_gate"]["vtail"] == pytest.approx(0.0, abs=1e-9)
    assert result["static_settle"] == pytest.approx(START + TAU * np.log(100), abs=1.5e-9)
    assert result["counted"] / result["settled"] - 1 == pytest.approx(2.36 / 2.37 - 1, abs=2e-5)


def test_figures_fail_when_the_ring_run_is_missing(tmp_path):
    times = bias_startup.count_times(0.5e-6, 264, 3, 64)
    (tmp_path / "ramp").mkdir()
    time = np.arange(0, 3.88e-6, 1e-9)
    write_lines(tmp_path / "ramp" / "lines.txt", time, [np.full_like(time, 0.5)] * 10)
    with pytest.raises(ValueError):
        bias_startup.figures(tmp_path / "ramp", tmp_path / "ramp", times)


def test_decks_take_their_times_and_carry_no_node_shunt(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = bias_startup.ngspice.deck("bias_startup", "header.spice", "cells.spice", params={
        "start": 0, "tramp": "5e-07", "tband": "3.1977e-06", "tkick": "5e-07", "tstep": "8e-12", "tstop": "3.88e-06"})
    assert re.search(r"^\.param .*\btband=3\.1977e-06\b", text, re.MULTILINE)
    assert re.search(r"^\.param .*\btstep=8e-12\b", text, re.MULTILINE)
    assert not re.search(r"^\.option.*\b(rshunt|gmin)", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\.option method=trap", text, re.MULTILINE)
