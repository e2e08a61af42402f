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


# bias lines of the noise deck

def test_bias_lines_come_from_the_noise_deck():
    assert jitter.bias_lines() == ["vtail", "vstat", "vcas", "vpl"]
    assert jitter.bias_lines(CASES / "jitter_noise_three_lines.sp") == ["vtail", "vpl", "vcode"]


def test_bias_lines_fail_without_a_list_or_a_copy():
    with pytest.raises(ValueError, match="one bias_lines list"):
        jitter.bias_lines(CASES / "jitter_noise_no_list.sp")
    with pytest.raises(ValueError, match="vcode has no copy"):
        jitter.bias_lines(CASES / "jitter_noise_no_copy.sp")
    with pytest.raises(OSError):
        jitter.bias_lines(CASES / "no_such_deck.sp")


def noise_log(vtail_copy):
    """A noise deck's log for the product deck's own bias lines, vtail's copy as given."""
    lines = jitter.bias_lines()
    rows = "No. of Data Rows : 36\n" * (2 * 2 * len(jitter.HELD_FRACTIONS))
    others = "".join(f"v({line}) = 9.8464500000e-01\nv({line}_copy) = 9.8464500000e-01\n"
                     for line in lines if line != "vtail")
    return f"{rows}v(vtail) = 4.9792000000e-01\nv(vtail_copy) = {vtail_copy:.10e}\n{others}"


def test_noise_run_fails_when_a_copy_sits_off_its_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(jitter.ngspice, "run", lambda text, folder, name: noise_log(0.49812))
    held, copies = jitter.noise_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 0.2)
    assert list(held.values()) == pytest.approx([0.2 * fraction for fraction in jitter.HELD_FRACTIONS])
    assert copies["vtail"] == pytest.approx((0.49792, 0.49812))
    monkeypatch.setattr(jitter.ngspice, "run", lambda text, folder, name: noise_log(0.49692))
    with pytest.raises(ValueError, match="vtail sits -1.00 mV"):
        jitter.noise_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 0.2)
    monkeypatch.setattr(jitter.ngspice, "run", lambda text, folder, name: noise_log(0.49792)[100:])
    with pytest.raises(ValueError, match="every noise analysis"):
        jitter.noise_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 0.2)


# held spectra

GRID = jitter.estimate_grid()


def write_held(folder, kind, white, flicker):
    """Spectra W + K / f at every held point, as .noise writes them (A/rtHz)."""
    frequency = np.logspace(3, 10, 36)
    for index in range(len(jitter.HELD_FRACTIONS)):
        density = np.sqrt(white + flicker * (index + 1) / frequency)
        np.savetxt(folder / f"noise_{kind}_{index + 1}.txt", np.column_stack([frequency, density]))


def test_held_spectra_give_white_and_excess_at_each_point(tmp_path):
    write_held(tmp_path, "local", 4e-24, 1e-18)
    whites, excess = jitter.held_spectra(tmp_path, "local", 3.2e9, GRID)
    assert whites == pytest.approx(4e-24 + 1e-18 * np.arange(1, 6) / 3.2e9, rel=1e-3)
    at_1mhz = int(np.argmin(np.abs(GRID - 1e6)))
    assert excess[:, at_1mhz] == pytest.approx(1e-18 * np.arange(1, 6) / GRID[at_1mhz], rel=0.03)


def test_held_spectra_fail_on_a_missing_point(tmp_path):
    write_held(tmp_path, "local", 4e-24, 1e-18)
    (tmp_path / "noise_local_3.txt").unlink()
    with pytest.raises(ValueError):
        jitter.held_spectra(tmp_path, "local", 3.2e9, GRID)


def write_devices(folder, rows=None, columns=None, excess=1e-6):
    """Local spectra of 2 pA/rtHz for 1 uV/rtHz at the output, and device k at 0.5 (k + 1) uV white
    with a flicker part on the tail only."""
    frequency = np.logspace(3, 10, 36)
    for index in range(len(jitter.HELD_FRACTIONS)):
        np.savetxt(folder / f"noise_local_{index + 1}.txt", np.column_stack([frequency, np.full(36, 2e-12)]))
        devices = [np.full(36, 0.5e-6 * (column + 1)) for column in range(len(jitter.DEVICES))]
        devices[0] = np.sqrt(devices[0] ** 2 + excess ** 2 * 1e6 / frequency)
        values = [np.full(36, 1e-6)] + devices
        data = np.column_stack([column for value in values for column in (frequency, value)])
        np.savetxt(folder / f"noise_devices_{index + 1}.txt", data[:rows, :columns])


def test_device_spectra_refer_each_device_to_the_stage_current(tmp_path):
    write_devices(tmp_path)
    whites, excess = jitter.device_spectra(tmp_path, 3.2e9, GRID)
    assert whites.shape == (len(jitter.HELD_FRACTIONS), len(jitter.DEVICES))
    # 0.5 uV of output noise is 1 pA/rtHz at the input
    assert whites[0, 1:] == pytest.approx([(1e-12 * (column + 1)) ** 2 for column in range(1, len(jitter.DEVICES))])
    at_1mhz = int(np.argmin(np.abs(GRID - 1e6)))
    assert excess[0, 0, at_1mhz] == pytest.approx(4e-24, rel=0.03)
    assert np.all(excess[:, 1:] == 0)


def test_device_spectra_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        jitter.device_spectra(tmp_path, 3.2e9, GRID)
    write_devices(tmp_path, columns=2 * len(jitter.DEVICES))
    with pytest.raises(ValueError, match="columns"):
        jitter.device_spectra(tmp_path, 3.2e9, GRID)
    write_devices(tmp_path, rows=30)
    with pytest.raises(ValueError):
        jitter.device_spectra(tmp_path, 3.2e9, GRID)


# DCO terms from the ISF and the held noise

def square_cycle(points=256, peak=0.2):
    """Stage input over one cycle: +peak for the first half, -peak for the second."""
    return np.where(np.arange(points) < points // 2, peak, -peak)


def square_isf(points=128):
    phases = (np.arange(points) + 0.5) / points
    return phases, np.where(phases < 0.5, 3.0, -3.0)


POINTS = np.array([0.0, 0.2])
TWO = len(GRID)


def held(white, excess):
    """Noise at the two held points 0 and 0.2 V, the same at both: W and a flat excess on the grid."""
    return np.array([white, white]), np.full((2, TWO), float(excess))


def devices(**excess):
    """Excess of each named device at both held points, flat on the grid; the others silent."""
    values = np.zeros((2, len(jitter.DEVICES), TWO))
    for name, value in excess.items():
        values[:, jitter.DEVICES.index(name)] = value
    return np.zeros((2, len(jitter.DEVICES))), values


def terms_of(phases, h, shared, local, device_noise=None, cycle=None):
    return jitter.dco_terms(phases, h, square_cycle() if cycle is None else cycle, POINTS, shared, local,
                            devices() if device_noise is None else device_noise)


def test_dco_terms_of_a_flat_isf_cancel_the_state_following_parts():
    phases = np.arange(16) / 16
    terms = terms_of(phases, np.full(16, 3.0), held(2.0, 5.0), held(2.0, 5.0), devices(tail=5.0))
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 2.0)
    assert terms["flicker_tail"] == pytest.approx(np.zeros(TWO), abs=1e-9)
    assert terms["flicker_bias_held"] == pytest.approx(np.zeros(TWO), abs=1e-9)


def test_dco_terms_sum_the_bias_part_over_the_stages_before_squaring():
    phases, h = square_isf()
    terms = terms_of(phases, h, held(4.0, 10.0), held(2.0, 5.0), devices(tail=5.0))
    # the stage's tail adds in power, stage by stage; the bias lines in amplitude
    assert terms["flicker_tail"] == pytest.approx(np.full(TWO, jitter.STAGES * 9.0 * 5.0), rel=0.03)
    assert terms["flicker_bias_held"] == pytest.approx(np.full(TWO, jitter.STAGES ** 2 * 9.0 * 5.0), rel=0.03)
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 4.0, rel=0.03)


def test_dco_terms_floor_a_negative_bias_part_at_zero():
    phases, h = square_isf()
    terms = terms_of(phases, h, held(1.0, 1.0), held(2.0, 5.0))
    assert np.all(terms["flicker_bias_held"] == 0.0)
    assert terms["white"] == pytest.approx(jitter.STAGES * 9.0 * 2.0, rel=0.03)


def test_dco_terms_add_each_load_half_cycle_in_power_and_the_tail_with_the_state():
    phases, h = square_isf()
    loads = terms_of(phases, h, held(2.0, 5.0), held(2.0, 5.0), devices(load_n=5.0))
    # each half cycle holds one load: (3 sqrt(5) / 2)^2 twice, half of the same noise following the state
    assert loads["flicker_load"] == pytest.approx(np.full(TWO, jitter.STAGES * 4.5 * 5.0), rel=0.03)
    assert loads["flicker_load"] == pytest.approx(0.5 * loads["flicker_stage_with_state"], rel=0.03)
    assert loads["flicker_rest"] == pytest.approx(np.zeros(TWO), abs=1e-6)
    assert loads["flicker_tail"] == pytest.approx(np.zeros(TWO))
    tail = terms_of(phases, h, held(2.0, 5.0), held(2.0, 5.0), devices(tail=5.0))
    assert tail["flicker_tail"] == pytest.approx(np.full(TWO, jitter.STAGES * 9.0 * 5.0), rel=0.03)
    assert tail["flicker_load"] == pytest.approx(np.zeros(TWO))


def test_dco_terms_give_the_rest_of_the_stage_from_the_local_run():
    phases, h = square_isf()
    terms = terms_of(phases, h, held(2.0, 8.0), held(2.0, 8.0), devices(tail=5.0))
    assert terms["flicker_rest"] == pytest.approx(np.full(TWO, jitter.STAGES * 9.0 * 3.0), rel=0.03)


def test_dco_terms_read_a_device_on_its_own_side_in_either_half():
    # the npn on outn at a positive input and the one on outp at a negative one stand alike,
    # so noise on outn only in the held table reaches both devices over the cycle
    phases, h = square_isf()
    on_n = terms_of(phases, h, held(2.0, 5.0), held(2.0, 5.0), devices(npn_n=5.0))
    on_p = terms_of(phases, -h, held(2.0, 5.0), held(2.0, 5.0), devices(npn_p=5.0))
    assert on_n["flicker_npn"] == pytest.approx(on_p["flicker_npn"])
    assert on_n["flicker_npn"] == pytest.approx(np.full(TWO, jitter.STAGES * 4.5 * 5.0), rel=0.03)
    # with the ISF in the first half only, the device that conducts there carries all of it
    half = np.where(phases < 0.5, 3.0, 0.0)
    n_only = terms_of(phases, half, held(2.0, 5.0), held(2.0, 5.0), devices(npn_n=5.0))
    p_only = terms_of(phases, half, held(2.0, 5.0), held(2.0, 5.0), devices(npn_p=5.0))
    assert n_only["flicker_npn"] == pytest.approx(p_only["flicker_npn"], rel=0.03)
    assert n_only["flicker_npn"] == pytest.approx(np.full(TWO, jitter.STAGES * 2.25 * 5.0), rel=0.03)


def test_dco_terms_fail_on_a_garbled_isf_or_device_table():
    with pytest.raises(ValueError):
        terms_of(np.array([0.1, 0.4, 1.2, 0.7]), np.ones(4), held(1.0, 1.0), held(1.0, 1.0))
    with pytest.raises(ValueError):
        terms_of(np.array([0.1, 0.4]), np.ones(2), held(1.0, 1.0), held(1.0, 1.0))
    phases, h = square_isf()
    whites, excess = devices(tail=1.0)
    with pytest.raises(ValueError):
        terms_of(phases, h, held(1.0, 1.0), held(1.0, 1.0), (whites, excess[:, :3]))
    with pytest.raises(ValueError):
        terms_of(phases, h, held(1.0, 1.0), (np.ones(3), np.ones((3, TWO))))


# loop

def dco_sources(white, tail, bias):
    zero = np.zeros_like(GRID)
    return {"white": white, "flicker_bias": bias * np.ones_like(GRID), "flicker_tail": tail * np.ones_like(GRID),
            "flicker_load": zero, "flicker_npn": zero, "flicker_rest": zero}


def test_loop_estimate_iterates_the_detector_to_agree_with_the_total():
    terms = dco_sources(1e28, 1e33 / GRID, 0.0)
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
    _, one, _ = jitter.loop_estimate(dco_sources(1e28, 1e33 / GRID, 4e33 / GRID), 3.2e9, 3.9e-12, 0.09, 0.002, 8e-12)
    _, two, _ = jitter.loop_estimate(dco_sources(2e28, 2e33 / GRID, 8e33 / GRID), 3.2e9, 3.9e-12, 0.09, 0.002, 8e-12)
    for name in ("dco_white", "dco_flicker_tail", "dco_flicker_bias"):
        assert two[name] == pytest.approx(2 * one[name])
    assert one["dco_flicker_bias"] == pytest.approx(4 * one["dco_flicker_tail"])
    # a term given as T(f) = K / f is flicker of K
    closed, error = measure_jitter.transfers(GRID, 0.09, 0.002, jitter.REFERENCE_HZ)
    assert one["dco_flicker_tail"] == pytest.approx(measure_jitter.dco_time_noise(GRID, 3.2e9, 0.0, 1e33) * error)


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


def sine_pair(period, stop, step=None):
    """Time and the five saved columns of a held run whose copies both ring as one sine from 0.1 ns."""
    t = np.arange(0, stop, step or period / 200)
    ring = 0.2 * np.sin(2 * np.pi * (t - 0.1e-9) / period)
    return t, [ring, ring.copy(), np.roll(ring, 25), ring, -ring]


def test_kick_runs_place_their_kicks_on_the_reference_crossings(tmp_path, monkeypatch):
    period = 1 / 3.19e9
    runs = {}

    def fake(header, netlist, folder, name, band, code_a, code_b, extra=None):
        runs[name] = extra
        return sine_pair(period, extra["tstop"] if "kick" in extra else jitter.HOLD_STOP)

    # the fake kicks move nothing, so the bench stops at the node's step
    monkeypatch.setattr(jitter, "run_pair", fake)
    with pytest.raises(ValueError, match="clean step"):
        jitter.isf_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 1 / 3.2e9, parts=2)
    assert set(runs) == {"isf_reference", "isf_0", "isf_1"}
    starts = np.sort(np.concatenate([[value for key, value in runs[name].items() if key.startswith("kickat")]
                                     for name in ("isf_0", "isf_1")]))
    assert len(starts) == jitter.KICKS
    assert {key for name in runs for key in (runs[name] or {})} <= declared("jitter_dco.sp")
    # each kick's centre at its phase of the sine, whose period is not the one the bench was given
    centres = starts + 3.5e-12
    phases = ((centres - 0.1e-9) / period) % 1.0
    assert np.sort(phases) == pytest.approx(jitter.kick_phases(), abs=1e-6)
    assert centres[0] > jitter.KICK_START
    for name in ("isf_0", "isf_1"):
        kicks = np.sort([value for key, value in runs[name].items() if key.startswith("kickat")])
        assert np.all(np.diff(kicks) >= jitter.KICK_GAP_CYCLES * period)
        assert runs[name]["tstop"] > kicks[-1] + jitter.KICK_GAP_CYCLES * period


def test_kick_runs_fail_without_a_ringing_reference(tmp_path, monkeypatch):
    def flat(header, netlist, folder, name, band, code_a, code_b, extra=None):
        t = np.arange(0, jitter.HOLD_STOP, 1e-12)
        return t, [np.full_like(t, 0.1)] * 5

    monkeypatch.setattr(jitter, "run_pair", flat)
    with pytest.raises(ValueError):
        jitter.isf_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 1 / 3.2e9, parts=2)


def test_kick_runs_hold_no_more_kicks_than_the_deck_has_sources():
    sources = [line for line in (jitter.ROOT / "benches" / "jitter_dco.sp").read_text().splitlines()
               if line.lower().startswith("ikick")]
    assert len(sources) == jitter.KICK_SOURCES
    assert {f"kickat{number + 1}" for number in range(jitter.KICK_SOURCES)} <= declared("jitter_dco.sp")
    assert jitter.KICKS // jitter.KICK_PARTS <= jitter.KICK_SOURCES
    with pytest.raises(ValueError):
        jitter.isf_run("h", "c", Path("."), 6, 175, 1 / 3.2e9, kicks=26, parts=2)


# kick placement

def test_kick_phases_crowd_at_both_crossings():
    phases = jitter.kick_phases(24, 0.6)
    assert len(phases) == 24 and np.all(np.diff(phases) > 0) and phases[0] >= 0 and phases[-1] < 1
    gaps = np.diff(np.append(phases, phases[0] + 1))
    # gaps of (1 - 0.6) / 24 at the crossings and (1 + 0.6) / 24 midway
    assert np.min(gaps) == pytest.approx(0.4 / 24, rel=0.05)
    assert np.max(gaps) == pytest.approx(1.6 / 24, rel=0.05)
    near = np.minimum(np.abs(((phases + 0.5) % 0.5) - 0.25), 0.25)
    assert np.count_nonzero(near > 0.25 - 0.07) == 12
    assert jitter.kick_phases(24, 0.0) == pytest.approx((np.arange(24) + 0.5) / 24)
    for kicks, crowding in ((3, 0.6), (24, 1.0), (24, -0.1)):
        with pytest.raises(ValueError):
            jitter.kick_phases(kicks, crowding)


def test_kick_times_from_the_crossings_not_a_nominal_period():
    period, origin = 3.13e-10, 2.01e-9
    rises = origin + period * np.arange(12)
    phases = np.array([0.02, 0.3, 0.49, 0.51, 0.97])
    times = jitter.kick_times(rises, phases, 3.5e-9, 5)
    cycles = (times - origin) / period
    assert cycles % 1.0 == pytest.approx(phases)
    assert np.floor(cycles) - np.floor(cycles[0]) == pytest.approx(5 * np.arange(5))
    assert times[0] >= 3.5e-9 and times[0] - 3.5e-9 < 1.1 * period
    # the same crossings in another order, short or garbled, fail
    for bad in (rises[::-1], rises[:3], np.where(np.arange(12) == 4, np.nan, rises),
                rises + np.where(np.arange(12) == 6, 0.2 * period, 0.0)):
        with pytest.raises(ValueError):
            jitter.kick_times(bad, phases, 3.5e-9, 5)
    for bad in (phases[::-1], np.append(phases, 1.0)):
        with pytest.raises(ValueError):
            jitter.kick_times(rises, bad, 3.5e-9, 5)


# a steep ISF: peaks of height 1 and half-width WIDTH at both crossings, with an offset

WIDTH, OFFSET = 0.06, 0.1


def spiky_isf(phases, centre=0.0):
    def peak(at):
        return np.clip(1 - np.abs((phases - at + 0.5) % 1.0 - 0.5) / WIDTH, 0, None)

    return OFFSET + peak(centre) - peak(centre + 0.5)


def stage_input_flipping_at(phase, points=1024):
    grid = np.arange(points) / points
    return np.where((grid - phase) % 1.0 < 0.5, 0.2, -0.2)


def steep_readings(phases, centre=0.0):
    h = spiky_isf(phases, centre)
    rms, dc = measure_jitter.isf_summary(phases, h, 1.0)
    terms = terms_of(phases, h, held(2.0, 5.0), held(2.0, 5.0), devices(tail=5.0),
                     cycle=stage_input_flipping_at(0.375))
    return rms, dc, terms


def test_crowded_kicks_read_a_steep_isf_where_even_kicks_read_low():
    # rms^2 = OFFSET^2 + 4 WIDTH / 3; the stage input is negative around 0 and positive around 0.5,
    # so the tail's weighted mean is -2 WIDTH and its term STAGES 5 (2 WIDTH)^2
    rms_known = np.sqrt(OFFSET ** 2 + 4 * WIDTH / 3)
    tail_known = jitter.STAGES * 5.0 * (2 * WIDTH) ** 2
    rms, dc, terms = steep_readings(jitter.kick_phases())
    assert rms == pytest.approx(rms_known, rel=0.02)
    assert dc == pytest.approx(OFFSET, rel=1e-6)
    assert terms["flicker_tail"] == pytest.approx(np.full(TWO, tail_known), rel=0.02)
    assert terms["white"] == pytest.approx(jitter.STAGES * 2.0 * rms_known ** 2, rel=0.04)
    even = (np.arange(jitter.KICKS) + 0.5) / jitter.KICKS
    rms, dc, terms = steep_readings(even)
    assert rms < 0.96 * rms_known
    assert dc == pytest.approx(OFFSET, rel=1e-6)
    assert np.all(terms["flicker_tail"] < 0.85 * tail_known)


def test_crowded_kicks_hold_a_steep_isf_off_the_crossing():
    for centre in (-0.03, -0.02, -0.01, 0.01, 0.02, 0.03):
        rms, _, terms = steep_readings(jitter.kick_phases(), centre)
        tail_known = jitter.STAGES * 5.0 * (2 * WIDTH) ** 2
        assert rms == pytest.approx(np.sqrt(OFFSET ** 2 + 4 * WIDTH / 3), rel=0.05)
        assert terms["flicker_tail"] == pytest.approx(np.full(TWO, tail_known), rel=0.14)


def test_finished_analyses_counts_plots_split_by_a_note():
    from benches import jitter as jitter_bench
    output = ("No. of Data Rows : 36\n\nNo. ofNote: Starting dynamic gmin stepping\n"
              "Warning: Dynamic gmin stepping failed\n Data Rows : 1\nNo. of Data Rows : 1\n")
    assert jitter_bench.finished_analyses(output) == 3
    assert jitter_bench.finished_analyses("No. of Data Rows :\nNo. of Data\n") == 0


# pushing by the bias lines

def subcircuit(deck, name):
    """Instance lines of one subcircuit of a bench deck, comments, continuations and blank lines left out."""
    lines, inside = [], False
    for line in (jitter.ROOT / "benches" / deck).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith(("*", "+")):
            lines.append(" ".join(words))
    return lines


def test_push_deck_shifts_every_bias_line():
    assert {f"shift_{line}" for line in jitter.bias_lines()} <= jitter.deck_parameters(jitter.PUSH_DECK)


def test_pushed_ring_is_the_held_dco_on_shifted_lines():
    pushed = subcircuit(jitter.PUSH_DECK, "dco_pushed")
    shifts = [line for line in pushed if line.startswith("vshift_")]
    assert sorted(line.split()[0] for line in shifts) == sorted(f"vshift_{name}" for name in jitter.bias_lines())
    renamed = [" ".join(word.removesuffix("_ring") for word in line.split()) for line in pushed if line not in shifts]
    assert renamed == subcircuit("dco_held.sp", "dco_held")


PUSHES = {"vtail": -1.3e9, "vstat": -4.8e9, "vcas": 0.2e9, "vpl": 7.6e9}


def pushed_rings(text, folder, name):
    """A push run's output: copy a at 3.2 GHz less the line's push over the shift, copy b more."""
    line = next(line for line in text.splitlines() if line.startswith(".param "))
    values = dict(word.split("=") for word in line.split()[1:])
    shifted = [key for key in values if key.startswith("shift_")]
    assert len(shifted) == 1 and float(values[shifted[0]]) == jitter.PUSH_SHIFT
    assert set(values) <= jitter.deck_parameters(jitter.PUSH_DECK)
    step = PUSHES[shifted[0].removeprefix("shift_")] * jitter.PUSH_SHIFT
    t = np.arange(0, jitter.HOLD_STOP, 1e-12)
    below = np.sin(2 * np.pi * (3.2e9 - step) * t + 0.3)
    above = np.sin(2 * np.pi * (3.2e9 + step) * t + 0.3)
    np.savetxt(Path(folder) / "push.txt", np.column_stack([t, below, t, above])[:, :4 if "vcas" not in name else 3])
    return ""


def test_pushing_run_reads_each_line_from_its_two_copies(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(jitter.ngspice, "run", pushed_rings)
    gains = jitter.pushing_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 149, ["vpl", "vstat", "vtail"])
    assert list(gains) == ["vpl", "vstat", "vtail"]
    for line, gain in gains.items():
        assert gain == pytest.approx(PUSHES[line], rel=0.02)


def test_pushing_run_fails_on_a_garbled_run_or_a_line_it_cannot_shift(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(jitter.ngspice, "run", pushed_rings)
    with pytest.raises(ValueError, match="4 columns"):
        jitter.pushing_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 149, ["vpl", "vcas"])
    with pytest.raises(ValueError, match="cannot shift vcode"):
        jitter.pushing_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 149, ["vpl", "vcode"])


def line_noise(folder, analyses, density=lambda name: 100.0):
    """A fake run of the lines' deck: a flat spectrum for each push source it names, and its log."""
    def run(text, run_folder, name):
        included = next(line.split()[1] for line in text.splitlines() if line.endswith("jitter_lines.sp"))
        for line in Path(included).read_text().splitlines():
            if line.startswith("wrdata "):
                source = line.split()[1].removeprefix("push_").removesuffix(".txt")
                frequency = np.logspace(3, 8, 26)
                np.savetxt(Path(run_folder) / line.split()[1], np.column_stack([frequency, np.full(26, density(source))]))
        return "No. of Data Rows : 26\n" * analyses
    return run


def test_line_noise_run_weights_every_line_by_its_pushing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(jitter.ngspice, "run", line_noise(tmp_path, 6, lambda name: 300.0 if name == "all" else 100.0))
    gains = {"vtail": -1.3e9, "vpl": 7.6e9}
    grid = np.array([1e5, 1e6])
    terms = jitter.line_noise_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 149, gains, grid)
    assert terms["all"] == pytest.approx((2 * np.pi * 300.0) ** 2 * np.ones(2))
    assert terms["vpl"] == pytest.approx((2 * np.pi * 100.0) ** 2 * np.ones(2))
    deck = (tmp_path / "jitter_lines.sp").read_text()
    assert "bpush_all push_all 0 v = (-1.3e+09)*v(vtail) + (7.6e+09)*v(vpl)" in deck
    assert "bpush_vpl push_vpl 0 v = (7.6e+09)*v(vpl)" in deck
    assert deck.count("noise v(push_") == 3 and "xcopy_vpl vpl vpl_copy bias_copy" in deck


def test_line_noise_run_fails_without_every_analysis(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(jitter.ngspice, "run", line_noise(tmp_path, 5))
    with pytest.raises(ValueError, match="every noise analysis"):
        jitter.line_noise_run(tmp_path / "h", tmp_path / "c", tmp_path, 6, 149, {"vtail": 1e9, "vpl": 1e9},
                              np.array([1e5, 1e6]))
