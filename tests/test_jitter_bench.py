"""The jitter bench's reading of the loop filter's tracking gains from the RTL."""

from pathlib import Path

import numpy as np
import pytest

from benches import jitter
from measure import jitter as measure_jitter

CASES = Path(__file__).parent / "cases"


def test_tracking_gains_of_the_logic():
    kp, ki, lsb = jitter.rtl_gains()
    assert kp == 11141
    assert ki == 237
    assert lsb == pytest.approx(8e-12)


def test_integer_division_as_in_systemverilog():
    kp, ki, _ = jitter.rtl_gains(CASES / "jitter_rtl_expression.sv")
    assert kp == 11141
    assert ki == 236


def test_unreadable_or_missing_gain_fails():
    with pytest.raises(ValueError):
        jitter.rtl_gains(CASES / "jitter_rtl_garbled.sv")
    with pytest.raises(ValueError):
        jitter.rtl_gains(CASES / "jitter_rtl_missing.sv")
    with pytest.raises(OSError):
        jitter.rtl_gains(CASES / "no_such_file.sv")


# DCO terms from the ISF and the held noise

def square_cycle(points=256, peak=0.2):
    """Stage input over one cycle: +peak for the first half, -peak for the second."""
    return np.where(np.arange(points) < points // 2, peak, -peak)


def held(white, flicker):
    """Noise at the two held points 0 and 0.2 V, the same at both, as rows of (W, K)."""
    return np.array([[white, flicker], [white, flicker]])


def test_dco_terms_of_a_flat_isf_with_local_noise_only():
    phases = np.arange(16) / 16
    cycle = square_cycle()
    h = np.full(16, 3.0)
    terms = jitter.dco_terms(phases, h, cycle, np.array([0.0, 0.2]), held(2.0, 5.0), held(2.0, 5.0))
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 2.0)
    # a flat ISF against a symmetric stage state cancels the flicker
    assert terms["flicker_local"] == pytest.approx(0.0, abs=1e-9)
    assert terms["flicker_shared"] == pytest.approx(0.0)


def test_dco_terms_sum_the_shared_flicker_over_the_stages_before_squaring():
    phases = (np.arange(128) + 0.5) / 128
    cycle = square_cycle()
    h = np.where(phases < 0.5, 3.0, -3.0)
    terms = jitter.dco_terms(phases, h, cycle, np.array([0.0, 0.2]), held(4.0, 10.0), held(2.0, 5.0))
    # the local flicker adds in power, stage by stage; the shared part in amplitude
    assert terms["flicker_local"] == pytest.approx(jitter.STAGES * 9.0 * 5.0, rel=0.03)
    assert terms["flicker_shared"] == pytest.approx(jitter.STAGES ** 2 * 9.0 * 5.0, rel=0.03)
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 4.0, rel=0.03)


def test_dco_terms_floor_a_negative_shared_part_at_zero():
    phases = (np.arange(128) + 0.5) / 128
    h = np.where(phases < 0.5, 3.0, -3.0)
    terms = jitter.dco_terms(phases, h, square_cycle(), np.array([0.0, 0.2]), held(1.0, 1.0), held(2.0, 5.0))
    assert terms["flicker_shared"] == 0.0
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 2.0, rel=0.03)


def test_dco_terms_fail_on_a_garbled_isf():
    with pytest.raises(ValueError):
        jitter.dco_terms(np.array([0.1, 0.4, 1.2, 0.7]), np.ones(4), square_cycle(), np.array([0.0, 0.2]),
                         held(1.0, 1.0), held(1.0, 1.0))
    with pytest.raises(ValueError):
        jitter.dco_terms(np.array([0.1, 0.4]), np.ones(2), square_cycle(), np.array([0.0, 0.2]),
                         held(1.0, 1.0), held(1.0, 1.0))


# loop

def test_loop_estimate_iterates_the_detector_to_agree_with_the_total():
    terms = {"white": 1e28, "flicker_local": 1e33, "flicker_shared": 0.0}
    step = 3.9e-12
    lsb = 8e-12
    frequency, sources, total = jitter.loop_estimate(terms, 3.2e9, step, 0.09, 0.002, lsb)
    sigma = measure_jitter.rms_time(frequency, total, jitter.LOW_HZ, jitter.HIGH_HZ)
    closed, _ = measure_jitter.transfers(frequency, 0.09, 0.002, jitter.REFERENCE_HZ)
    expected = measure_jitter.sampled_white(measure_jitter.quantiser_variance(lsb, sigma), jitter.REFERENCE_HZ) * closed
    assert sources["detector"] == pytest.approx(expected, rel=1e-3)
    assert total == pytest.approx(sum(sources.values()))
    assert np.all(sources["dco_flicker_bias"] == 0)


def test_loop_estimate_scales_each_dco_source_with_its_term():
    base = {"white": 1e28, "flicker_local": 1e33, "flicker_shared": 4e33}
    _, one, _ = jitter.loop_estimate(base, 3.2e9, 3.9e-12, 0.09, 0.002, 8e-12)
    _, two, _ = jitter.loop_estimate({key: 2 * value for key, value in base.items()}, 3.2e9, 3.9e-12, 0.09, 0.002, 8e-12)
    for name in ("dco_white", "dco_flicker_stage", "dco_flicker_bias"):
        assert two[name] == pytest.approx(2 * one[name])
    assert one["dco_flicker_bias"] == pytest.approx(4 * one["dco_flicker_stage"])


# deck parameters

class Captured(Exception):
    pass


def declared(deck):
    names = set()
    for line in (jitter.ROOT / "benches" / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(word.split("=")[0] for word in line.split()[1:])
    return names


def captured_params(tmp_path, monkeypatch, call):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    seen = []

    def capture(text, folder, name):
        seen.append(text)
        raise Captured

    monkeypatch.setattr(jitter.ngspice, "run", capture)
    with pytest.raises(Captured):
        call()
    line = next(line for line in seen[0].splitlines() if line.startswith(".param "))
    assert "dco_held.sp" in seen[0] and "jitter_dco.sp" in seen[0]
    return dict(word.split("=") for word in line.split()[1:])


def test_held_code_runs_set_only_declared_parameters(tmp_path, monkeypatch):
    values = captured_params(tmp_path, monkeypatch,
                             lambda: jitter.run_pair(tmp_path / "h", tmp_path / "c", tmp_path, "code_175", 6, 167, 183))
    assert set(values) <= declared("jitter_dco.sp")
    assert [values[f"codea{bit}"] for bit in range(9)] == [str((167 >> bit) & 1) for bit in range(9)]
    assert float(values["tsave"]) == jitter.HOLD_SAVE and float(values["tstop"]) == jitter.HOLD_STOP


def test_kick_runs_start_their_kicks_after_the_settle(tmp_path, monkeypatch):
    values = captured_params(tmp_path, monkeypatch,
                             lambda: jitter.isf_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 1 / 3.2e9, parts=1))
    assert set(values) <= declared("jitter_dco.sp")
    assert float(values["kickfirst"]) == pytest.approx(jitter.KICK_START)
    assert float(values["kickperiod"]) == pytest.approx((jitter.KICK_GAP_CYCLES + 1 / jitter.KICKS) / 3.2e9)
    assert float(values["tstop"]) == pytest.approx(
        jitter.KICK_START + jitter.KICKS * float(values["kickperiod"]) - 0.02 / 3.2e9)
