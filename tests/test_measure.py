"""Known-answer tests of the bench measurements."""

import numpy as np
import pytest

from measure import ngspice, wave


def square(frequency, duty=0.5, cycles=10, points=400, delay=0.0, high=1.2):
    """A clock with linear 20 ps edges, sampled finely."""
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = ((t - delay) * frequency) % 1.0
    rise = 20e-12 * frequency
    v = np.clip(np.minimum(phase / rise, (duty - phase) / rise + 1.0), 0, 1) * high
    return t, v


# crossings and periods

def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert wave.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert wave.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_period_of_a_known_clock():
    t, v = square(1.6e9)
    assert wave.periods(t, v, 0.6) == pytest.approx(np.full(9, 625e-12), rel=1e-3)
    assert wave.frequency(t, v, 0.6) == pytest.approx(1.6e9, rel=1e-3)


def test_frequency_is_not_off_by_two():
    t, v = square(0.8e9)
    assert wave.frequency(t, v, 0.6, skip_cycles=2) == pytest.approx(0.8e9, rel=1e-3)


def test_duty_cycle_of_a_known_clock():
    t, v = square(1e9, duty=0.4)
    assert wave.duty_cycle(t, v, 0.6) == pytest.approx(0.4, abs=0.01)


def test_flat_or_garbled_traces_fail():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError):
        wave.crossings(t, np.zeros(50), 0.6)
    with pytest.raises(ValueError):
        wave.crossings(t, np.full(50, np.nan), 0.6)
    with pytest.raises(ValueError):
        wave.crossings(t[::-1], np.sin(t * 1e10), 0.0)
    with pytest.raises(ValueError):
        wave.crossings(t, np.ones(49), 0.6)
    with pytest.raises(ValueError):
        wave.crossings(t, np.ones(50), 0.6, "both")


# phase error and lock

def test_phase_error_sign_is_positive_when_fb_lags():
    ref = np.arange(10) * 10e-9
    assert wave.phase_errors(ref, ref + 40e-12) == pytest.approx(np.full(10, 40e-12))
    assert wave.phase_errors(ref, ref - 25e-12) == pytest.approx(np.full(10, -25e-12))


def test_missing_fb_edge_is_a_slipped_cycle():
    ref = np.arange(6) * 10e-9
    fb = np.delete(ref + 5e-12, 3)
    errors = wave.phase_errors(ref, fb)
    assert np.isnan(errors[3])
    assert errors[2] == pytest.approx(5e-12)


def test_phase_errors_need_edges():
    with pytest.raises(ValueError):
        wave.phase_errors([], [1e-9])
    with pytest.raises(ValueError):
        wave.phase_errors([0, 10e-9], [])
    with pytest.raises(ValueError):
        wave.phase_errors([10e-9, 0], [0])


def test_lock_cycles_count_only_the_trailing_run():
    errors = np.array([60, 30, 10, 25, 5, -3, 8, -19]) * 1e-12
    assert wave.lock_cycles(errors, 20e-12) == 4
    assert wave.lock_cycles(errors[::-1], 20e-12) == 0
    assert wave.lock_cycles(np.array([1e-12, np.nan, 2e-12]), 20e-12) == 1
    with pytest.raises(ValueError):
        wave.lock_cycles([], 20e-12)


# worst-case figures

def test_period_jitter_picks_the_spread_in_either_order():
    periods = np.array([625.0, 631.0, 619.0, 626.0]) * 1e-12
    assert wave.period_jitter_pp(periods) == pytest.approx(12e-12)
    assert wave.period_jitter_pp(periods[::-1]) == pytest.approx(12e-12)
    with pytest.raises(ValueError):
        wave.period_jitter_pp([625e-12])


def test_band_overlap_uses_the_narrower_band_in_either_order():
    assert wave.band_overlap_pct(1.0, 2.0, 1.5, 2.5) == pytest.approx(50.0)
    assert wave.band_overlap_pct(1.5, 3.5, 1.0, 2.0) == pytest.approx(50.0)
    assert wave.band_overlap_pct(1.0, 2.0, 1.5, 3.5) == pytest.approx(50.0)
    assert wave.band_overlap_pct(1.0, 2.0, 2.2, 3.0) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        wave.band_overlap_pct(2.0, 1.0, 1.5, 2.5)


def test_count_errors_finds_a_swallowed_cycle():
    fast = np.arange(200) * 625e-12
    slow = fast[::16][:10]
    assert wave.count_errors(fast, slow, 16) == 0
    assert wave.count_errors(fast, slow, 8) == 9
    assert wave.count_errors(fast, np.delete(fast, [100])[::16][:8], 16) == 1
    with pytest.raises(ValueError):
        wave.count_errors(fast, slow[:1], 16)


def test_sign_errors_catch_a_swapped_correction():
    errors = np.array([30, -30, 2, 25]) * 1e-12
    assert wave.sign_errors(errors, np.array([1, -1, -1, 2]), 4e-12) == 0
    assert wave.sign_errors(errors, np.array([-1, 1, -1, 2]), 4e-12) == 2
    with pytest.raises(ValueError):
        wave.sign_errors(errors, np.array([1, 1]), 4e-12)


# ngspice files

def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_text(" 0.0 0.0\n 1e-12 0.6\n 2e-12 1.2\n")
    data = ngspice.read_wrdata(path)
    assert data.shape == (3, 2)
    assert data[1, 1] == pytest.approx(0.6)


def test_wrdata_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        ngspice.read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 0.0\n 1e-12 oops\n")
    with pytest.raises(ValueError):
        ngspice.read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 0.0\n 1e-12\n")
    with pytest.raises(ValueError):
        ngspice.read_wrdata(short)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        ngspice.read_wrdata(tmp_path / "empty.txt")


def test_signoff_handover_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        ngspice.header_and_netlist()


def test_figure_refuses_nan(capsys):
    ngspice.figure("lock_cycles", 24)
    assert capsys.readouterr().out == "lock_cycles = 24\n"
    with pytest.raises(ValueError):
        ngspice.figure("lock_cycles", float("nan"))


def test_run_returns_a_working_deck_and_fails_a_broken_one(tmp_path):
    deck = "* rc step\nv1 a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 5n\n" \
           ".meas tran vb find v(b) at=1n\n.end\n"
    log = ngspice.run(deck, tmp_path, "rc")
    assert "vb" in log
    with pytest.raises(RuntimeError):
        ngspice.run("* broken\nr1 a b\n.tran 1p 1n\n.end\n", tmp_path, "broken")


def test_transition_time_of_known_edges():
    t, v = square(1e9, cycles=4)
    assert wave.transition_time(t, v, 0.12, 1.08, "rise") == pytest.approx(16e-12, rel=0.05)
    assert wave.transition_time(t, v, 0.12, 1.08, "fall") == pytest.approx(16e-12, rel=0.05)
    with pytest.raises(ValueError):
        wave.transition_time(t, v, 1.08, 0.12, "rise")


def test_value_reads_the_last_print_and_fails_when_absent():
    log = "freq = 1.5e9\nduty = 0.51\nfreq = 1.6e9\n"
    assert ngspice.value(log, "freq") == pytest.approx(1.6e9)
    with pytest.raises(RuntimeError):
        ngspice.value(log, "swing")
    with pytest.raises(RuntimeError):
        ngspice.value("swing = failed\n", "swing")


def test_flip_finds_the_input_of_a_single_change():
    inputs = np.arange(-3.0, 3.5, 0.5)
    states = (inputs > 1.2).astype(int)
    assert wave.flip(states, inputs) == pytest.approx(1.25)
    assert wave.flip(1 - states, inputs) == pytest.approx(1.25)
    assert np.isnan(wave.flip(np.zeros(len(inputs)), inputs))
    with pytest.raises(ValueError):
        wave.flip(np.array([0, 1, 0, 1]), inputs[:4])
    with pytest.raises(ValueError):
        wave.flip(states[:3], inputs)


def test_run_names_the_whole_error_line(tmp_path):
    with pytest.raises(RuntimeError) as caught:
        ngspice.run("* missing include\n.include no_such_file_xyz.sp\nv1 a 0 1\n.tran 1p 1n\n.end\n", tmp_path, "missing")
    assert "no_such_file_xyz" in str(caught.value)


def test_run_counts_cpu_by_folder(tmp_path):
    deck = "* rc step\nv1 a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 200n\n.meas tran vb find v(b) at=100n\n.end\n"
    ngspice.run(deck, tmp_path / "part" / "one", "rc")
    first = ngspice.cpu_under(tmp_path / "part" / "one")
    assert first > 0
    ngspice.run(deck, tmp_path / "part" / "two", "rc")
    assert ngspice.cpu_under(tmp_path / "part") == pytest.approx(first + ngspice.cpu_under(tmp_path / "part" / "two"))
    assert ngspice.cpu_under(tmp_path / "other") == 0
    # a failed run still counts
    with pytest.raises(RuntimeError):
        ngspice.run("* broken\nr1 a b\n.tran 1p 1n\n.end\n", tmp_path / "part" / "three", "broken")
    assert ngspice.cpu_under(tmp_path / "part" / "three") >= 0
