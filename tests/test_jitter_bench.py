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

GRID = np.array([1e4, 1e6, 5e7])


def square_cycle(points=256, peak=0.2):
    """Stage input over one cycle: +peak for the first half, -peak for the second."""
    return np.where(np.arange(points) < points // 2, peak, -peak)


def held(white, excess):
    """Noise at the two held points 0 and 0.2 V, the same at both: W and a flat excess on GRID."""
    return np.array([white, white]), np.full((2, len(GRID)), float(excess))


def held_devices(**excess):
    """Excess of each device at both held points, flat on GRID; devices not named are silent."""
    values = np.zeros((2, len(jitter.DEVICES), len(GRID)))
    for name, value in excess.items():
        values[:, jitter.DEVICES.index(name)] = value
    return np.zeros((2, len(jitter.DEVICES))), values


def square_isf(points=128):
    phases = (np.arange(points) + 0.5) / points
    return phases, np.where(phases < 0.5, 3.0, -3.0)


def test_dco_terms_of_a_flat_isf_with_local_noise_only():
    phases = np.arange(16) / 16
    terms = jitter.dco_terms(phases, np.full(16, 3.0), square_cycle(), np.array([0.0, 0.2]), held(2.0, 5.0),
                             held(2.0, 5.0))
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 2.0)
    # a flat ISF against a symmetric stage state cancels the low-frequency part
    assert terms["flicker_stage_coherent"] == pytest.approx(np.zeros(3), abs=1e-9)
    assert terms["flicker_shared"] == pytest.approx(np.zeros(3))


def test_dco_terms_sum_the_shared_part_over_the_stages_before_squaring():
    phases, h = square_isf()
    terms = jitter.dco_terms(phases, h, square_cycle(), np.array([0.0, 0.2]), held(4.0, 10.0), held(2.0, 5.0))
    # the local part adds in power, stage by stage; the shared part in amplitude
    assert terms["flicker_stage_coherent"] == pytest.approx(np.full(3, jitter.STAGES * 9.0 * 5.0), rel=0.03)
    assert terms["flicker_shared"] == pytest.approx(np.full(3, jitter.STAGES ** 2 * 9.0 * 5.0), rel=0.03)
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 4.0, rel=0.03)


def test_dco_terms_floor_a_negative_shared_part_at_zero():
    phases, h = square_isf()
    terms = jitter.dco_terms(phases, h, square_cycle(), np.array([0.0, 0.2]), held(1.0, 1.0), held(2.0, 5.0))
    assert np.all(terms["flicker_shared"] == 0.0)
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 2.0, rel=0.03)


def test_dco_terms_add_each_load_half_cycle_in_power_and_the_tail_in_amplitude():
    phases, h = square_isf()
    points = np.array([0.0, 0.2])
    loads = jitter.dco_terms(phases, h, square_cycle(), points, held(2.0, 5.0), held(2.0, 5.0),
                             held_devices(load_n=5.0))
    # each half holds one load: (3 sqrt(5) / 2)^2 twice, half of the same noise summed over the cycle
    assert loads["flicker_load"] == pytest.approx(np.full(3, jitter.STAGES * 4.5 * 5.0), rel=0.03)
    assert loads["flicker_load"] == pytest.approx(0.5 * loads["flicker_stage_coherent"], rel=0.03)
    assert loads["flicker_other"] == pytest.approx(np.zeros(3), abs=1e-6)
    tail = jitter.dco_terms(phases, h, square_cycle(), points, held(2.0, 5.0), held(2.0, 5.0),
                            held_devices(tail=5.0))
    assert tail["flicker_tail"] == pytest.approx(np.full(3, jitter.STAGES * 9.0 * 5.0), rel=0.03)
    assert tail["flicker_load"] == pytest.approx(np.zeros(3))


def test_dco_terms_do_not_depend_on_which_side_holds_the_device_or_the_isf_sign():
    phases, h = square_isf()
    points = np.array([0.0, 0.2])
    on_n = jitter.dco_terms(phases, h, square_cycle(), points, held(2.0, 5.0), held(2.0, 5.0),
                            held_devices(npn_n=5.0))
    on_p = jitter.dco_terms(phases, -h, square_cycle(), points, held(2.0, 5.0), held(2.0, 5.0),
                            held_devices(npn_p=5.0))
    assert on_n["flicker_npn"] == pytest.approx(on_p["flicker_npn"])
    assert on_n["flicker_npn"] == pytest.approx(np.full(3, jitter.STAGES * 4.5 * 5.0), rel=0.03)


def test_dco_terms_take_each_bias_line_alone_against_local():
    phases, h = square_isf()
    terms = jitter.dco_terms(phases, h, square_cycle(), np.array([0.0, 0.2]), held(4.0, 10.0), held(2.0, 5.0),
                             alone={"tail": held(2.0, 6.0), "gate": held(2.0, 5.0)})
    assert terms["flicker_shared_tail"] == pytest.approx(np.full(3, jitter.STAGES ** 2 * 9.0), rel=0.03)
    assert terms["flicker_shared_gate"] == pytest.approx(np.zeros(3))


def test_dco_terms_fail_on_a_garbled_isf_or_device_table():
    with pytest.raises(ValueError):
        jitter.dco_terms(np.array([0.1, 0.4, 1.2, 0.7]), np.ones(4), square_cycle(), np.array([0.0, 0.2]),
                         held(1.0, 1.0), held(1.0, 1.0))
    with pytest.raises(ValueError):
        jitter.dco_terms(np.array([0.1, 0.4]), np.ones(2), square_cycle(), np.array([0.0, 0.2]),
                         held(1.0, 1.0), held(1.0, 1.0))
    phases, h = square_isf()
    whites, excess = held_devices(tail=1.0)
    with pytest.raises(ValueError):
        jitter.dco_terms(phases, h, square_cycle(), np.array([0.0, 0.2]), held(1.0, 1.0), held(1.0, 1.0),
                         (whites, excess[:, :3]))


# spectra

def test_split_spectrum_gives_the_white_floor_and_the_excess_on_the_grid():
    frequency = np.logspace(3, 10, 36)
    power = 4.0 + 2e6 / frequency
    white, excess = jitter.split_spectrum(frequency, power, 3.2e9, GRID)
    assert white == pytest.approx(4.0 + 2e6 / 3.2e9, rel=1e-3)
    assert excess == pytest.approx(2e6 / GRID - 2e6 / 3.2e9, rel=0.03)
    # a filtered line falls faster than 1/f above its corner, and the excess follows it
    filtered = 4.0 + 2e6 / frequency / (1 + (frequency / 1e5) ** 2)
    _, excess = jitter.split_spectrum(frequency, filtered, 3.2e9, GRID)
    assert excess[1] == pytest.approx(2e6 / 1e6 / 101, rel=0.05)


def test_split_spectrum_fails_outside_its_band():
    frequency = np.logspace(5, 10, 26)
    with pytest.raises(ValueError):
        jitter.split_spectrum(frequency, np.ones(26), 3.2e9, GRID)
    with pytest.raises(ValueError):
        jitter.split_spectrum(np.logspace(3, 9, 31), np.ones(31), 3.2e9, GRID)


def write_device_files(folder, rows, columns=None):
    frequency = np.logspace(3, 10, 36)
    for index in range(len(jitter.HELD_FRACTIONS)):
        local = np.column_stack([frequency, np.full(36, 2e-12)])
        np.savetxt(folder / f"noise_local_{index + 1}.txt", local)
        # output noise 1 uV/rtHz for 2 pA/rtHz at the input, so 0.5 uV of a device is 1 pA/rtHz
        values = [np.full(36, 1e-6)] + [np.full(36, 0.5e-6 * (column + 1)) for column in range(len(jitter.DEVICES))]
        data = np.column_stack([column for value in values for column in (frequency, value)])
        np.savetxt(folder / f"noise_devices_{index + 1}.txt", data[:rows, :columns])


def test_device_spectra_refer_each_device_to_the_input(tmp_path):
    write_device_files(tmp_path, None)
    whites, excess = jitter.device_spectra(tmp_path, 3.2e9, GRID)
    assert whites.shape == (len(jitter.HELD_FRACTIONS), len(jitter.DEVICES))
    assert whites[0] == pytest.approx([(1e-12 * (column + 1)) ** 2 for column in range(len(jitter.DEVICES))])
    assert np.all(excess == 0)


def test_device_spectra_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        jitter.device_spectra(tmp_path, 3.2e9, GRID)
    write_device_files(tmp_path, None, 2 * len(jitter.DEVICES))
    with pytest.raises(ValueError):
        jitter.device_spectra(tmp_path, 3.2e9, GRID)
    write_device_files(tmp_path, 30)
    with pytest.raises(ValueError):
        jitter.device_spectra(tmp_path, 3.2e9, GRID)


# loop

def dco_sources(white, stage, shared):
    grid = jitter.estimate_grid()
    zero = np.zeros_like(grid)
    return {"white": white, "flicker_shared": shared * np.ones_like(grid), "flicker_tail": stage * np.ones_like(grid),
            "flicker_load": zero, "flicker_npn": zero, "flicker_other": zero}


def test_loop_estimate_iterates_the_detector_to_agree_with_the_total():
    terms = dco_sources(1e28, 1e33 / jitter.estimate_grid(), 0.0)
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
    grid = jitter.estimate_grid()
    _, one, _ = jitter.loop_estimate(dco_sources(1e28, 1e33 / grid, 4e33 / grid), 3.2e9, 3.9e-12, 0.09, 0.002, 8e-12)
    _, two, _ = jitter.loop_estimate(dco_sources(2e28, 2e33 / grid, 8e33 / grid), 3.2e9, 3.9e-12, 0.09, 0.002, 8e-12)
    for name in ("dco_white", "dco_flicker_tail", "dco_flicker_bias"):
        assert two[name] == pytest.approx(2 * one[name])
    assert one["dco_flicker_bias"] == pytest.approx(4 * one["dco_flicker_tail"])
    # a term given as T(f) = K / f is the flicker of the old form K / f
    old = measure_jitter.dco_time_noise(grid, 3.2e9, 0.0, 1e33)
    closed, error = measure_jitter.transfers(grid, 0.09, 0.002, jitter.REFERENCE_HZ)
    assert one["dco_flicker_tail"] == pytest.approx(old * error)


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
