"""Known-answer tests of the model bench's own helpers."""

import inspect
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench


def straight_curve(start, step_ppm):
    """A fitted table whose bands rise by step_ppm of start a code, 18% apart."""
    curve = {}
    for band in range(8):
        base = start * 1.18 ** band
        for code in (0, 128, 256, 384, 511):
            curve[(band, code)] = base * (1 + step_ppm * 1e-6 * code)
    return curve


def test_lock_point_picks_the_nearest_mid_code_and_interpolates():
    curve = straight_curve(1500.0, 500.0)
    band, code, step = bench.lock_point(curve, 10)
    # band 1 runs 1770 MHz at code 0, so 2000 MHz lies near its mid code
    assert band == 1
    base = 1500.0 * 1.18
    assert code == pytest.approx((2000.0 / base - 1) / 500e-6, abs=0.01)
    assert step == pytest.approx(500e-6 * base / 2000.0, rel=1e-6)


def test_lock_point_outside_its_band_has_no_code():
    curve = straight_curve(1500.0, 50.0)
    assert bench.lock_point(curve, 10)[1:] == (None, None)


def test_local_step_uses_the_segment_around_the_code():
    curve = straight_curve(1500.0, 500.0)
    curve[(3, 384)] += 10.0
    assert bench.local_step(curve, 3, 300) > bench.local_step(curve, 3, 200)
    assert bench.local_step(curve, 3, 200) == pytest.approx(
        500e-6 * curve[(3, 0)] / np.interp(200, [128, 256], [curve[(3, 128)], curve[(3, 256)]]), rel=1e-6)


def trace_of(bands, codes, times):
    count = len(codes)
    return {"time_ns": np.asarray(times, float), "band": np.asarray(bands, float),
            "code": np.asarray(codes, float), "code_fraction": np.zeros(count)}


def test_entered_code_is_the_first_cycle_off_the_old_lock_point():
    times = 10.0 * np.arange(8)
    trace = trace_of([2, 2, 2, 2, 3, 3, 3, 3], [243, 244, 243, 243, 281, 285, 284, 283], times)
    assert bench.entered_code(trace, 0.025) == (3, 281)
    trace = trace_of([2] * 8, [243, 244, 243, 250, 300, 296, 292, 290], times)
    assert bench.entered_code(trace, 0.015) == (2, 300)


def test_entered_code_fails_when_nothing_moves():
    trace = trace_of([2] * 4, [243, 244, 243, 243], 10.0 * np.arange(4))
    with pytest.raises(RuntimeError):
        bench.entered_code(trace, 0.015)
    with pytest.raises(RuntimeError):
        bench.entered_code(trace, -1.0)


def test_level_source_steps_only_where_the_level_changes():
    line = bench.level_source("vcode", "code", [0, 0, 256], [0.0, 1e-9, 2e-9])
    assert line.startswith("vcode code 0 pwl(0 0 ")
    assert "1.000000e-09" not in line and "2.000000e-09 0" in line and "2.001000e-09 256" in line


def test_deck_sets_parameters_and_refuses_unknown_ones(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = bench.deck("model_pd", "header.spice", "cells.spice", params={"keeper": 11, "lead": "2p"})
    assert ".param keeper=11 " in text and " lead=2p" in text
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    with pytest.raises(RuntimeError):
        bench.deck("model_pd", "header.spice", "cells.spice", params={"no_such": 1})
    with pytest.raises(RuntimeError):
        bench.deck("model_pd", "header.spice", "cells.spice", sources={"vnone": "vnone a 0 1"})


def test_bandwidth_point_takes_the_largest_step_a_code():
    curve = straight_curve(1500.0, 500.0)
    n, band, code, step = bench.bandwidth_point(curve)
    steps = {m: bench.lock_point(curve, m)[2] for m in range(8, 17) if bench.lock_point(curve, m)[1] is not None}
    assert step == max(steps.values())
    assert n == max(steps, key=steps.get)
    # a band made steeper around one lock point moves the choice there
    for code_point in (0, 128, 256, 384, 511):
        curve[(2, code_point)] = 1900.0 * (1 + 1000e-6 * code_point)
    assert bench.bandwidth_point(curve)[:2] == (11, 2)


def test_bandwidth_point_fails_without_lock_points():
    with pytest.raises(RuntimeError):
        bench.bandwidth_point(straight_curve(1500.0, 5.0))


def test_calibration_n_falls_back_below_16():
    assert bench.calibration_n(straight_curve(1500.0, 500.0)) == 16
    # the top band ends at 2.94 GHz: the highest N with a lock code is taken
    curve = straight_curve(800.0, 300.0)
    assert bench.lock_point(curve, 16)[1] is None and bench.lock_point(curve, 15)[1] is None
    assert bench.calibration_n(curve) == 14
    with pytest.raises(RuntimeError):
        bench.calibration_n(straight_curve(1500.0, 5.0))


def fake_detector(up_thresholds, dn_thresholds, runs):
    """A stand-in for pd_gain.run: outputs that flip exactly at the given input times."""
    def run(header, netlist, folder, code, values):
        runs.append(values)
        inputs = values["tstart"] + values["tstep"] * np.arange(values["cycles"])
        states = {f"up{k}": (inputs > up).astype(int) for k, up in enumerate(up_thresholds)}
        states |= {f"dn{k}": (inputs < dn).astype(int) for k, dn in enumerate(dn_thresholds)}
        return {"inputs": inputs, "states": states}
    return run


def centres_near(up, dn, shift=0.4e-12):
    return {f"up{k}": value + shift for k, value in enumerate(up)} | {f"dn{k}": value - shift for k, value in enumerate(dn)}


def test_measure_steps_refines_each_threshold(monkeypatch, tmp_path):
    up = [3.1e-12, 11.3e-12, 19.6e-12, 27.2e-12]
    dn = [2.9e-12, -5.2e-12, -13.9e-12, -21.4e-12]
    runs = []
    monkeypatch.setattr(bench.pd_gain, "run", fake_detector(up, dn, runs))
    found_up, found_dn, coarse = bench.measure_steps("h", "n", tmp_path, 7, centres_near(up, dn))
    # the fine sweep halves 0.25 ps, so every threshold comes back within 0.125 ps
    assert found_up == pytest.approx(up, abs=0.13e-12)
    assert found_dn == pytest.approx(dn, abs=0.13e-12)
    steps = bench.pd_gain.steps(found_up, found_dn)
    assert steps == pytest.approx([8.2e-12, 8.3e-12, 7.6e-12, 8.1e-12, 8.7e-12, 7.5e-12], abs=0.26e-12)
    assert coarse == pytest.approx(steps, abs=1.01e-12)
    assert all(values["tstep"] == bench.PD_FINE for values in runs) and len(runs) == 8


def test_measure_steps_widens_a_run_that_misses_and_fails_past_that(monkeypatch, tmp_path):
    up = [3.1e-12, 11.3e-12, 19.6e-12, 27.2e-12]
    dn = [2.9e-12, -5.2e-12, -13.9e-12, -21.4e-12]
    runs = []
    monkeypatch.setattr(bench.pd_gain, "run", fake_detector(up, dn, runs))
    centres = centres_near(up, dn) | {"up2": up[2] + 1.6e-12}
    found_up, _, _ = bench.measure_steps("h", "n", tmp_path, 7, centres)
    assert found_up[2] == pytest.approx(up[2], abs=0.13e-12) and len(runs) == 9
    with pytest.raises(RuntimeError):
        bench.measure_steps("h", "n", tmp_path, 7, centres | {"up3": up[3] - 3e-12})


def test_read_flips_round_trip_and_garbled(tmp_path):
    path = tmp_path / "flips.txt"
    flips = {name: 1e-12 * index for index, name in enumerate(bench.PD_FLIPS)}
    path.write_text("".join(f"{name} {value:.6e}\n" for name, value in flips.items()))
    assert bench.read_flips(path) == pytest.approx(flips)
    path.write_text("up0 1e-12\n")
    with pytest.raises(ValueError):
        bench.read_flips(path)
    path.write_text("up0 one\n")
    with pytest.raises(ValueError):
        bench.read_flips(path)


def test_quiet_parameters_zero_only_the_dco_jitter(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("# fitted\nref_jitter_ps 0 0 0.2\ndco_jitter_ps 0 0 0.666\npd_offset_ps 0 0 0.75\n")
    quiet = bench.quiet_parameters(params)
    entries = bench.model.read_parameters(quiet)
    assert entries[("dco_jitter_ps", 0, 0)] == 0
    assert entries[("ref_jitter_ps", 0, 0)] == 0.2 and entries[("pd_offset_ps", 0, 0)] == 0.75
    assert bench.model.read_parameters(params)[("dco_jitter_ps", 0, 0)] == 0.666


def test_quiet_parameters_fail_without_one_jitter_entry(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("ref_jitter_ps 0 0 0.2\n")
    with pytest.raises(RuntimeError):
        bench.quiet_parameters(params)
    params.write_text("dco_jitter_ps 0 0 0.1\ndco_jitter_ps 0 0 0.2\n")
    with pytest.raises(RuntimeError):
        bench.quiet_parameters(params)


def test_measure_steps_repeats_a_fine_run_that_stops_once(monkeypatch, tmp_path):
    up = [3.1e-12, 11.3e-12, 19.6e-12, 27.2e-12]
    dn = [2.9e-12, -5.2e-12, -13.9e-12, -21.4e-12]
    runs = []
    clean = fake_detector(up, dn, runs)
    stopped = []

    def run(header, netlist, folder, code, values):
        if folder.name == "fine_up2_1_0.75":
            stopped.append(folder)
            raise RuntimeError("ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-08")
        return clean(header, netlist, folder, code, values)

    monkeypatch.setattr(bench.pd_gain, "run", run)
    found_up, _, _ = bench.measure_steps("h", "n", tmp_path, 7, centres_near(up, dn))
    assert len(stopped) == 1
    assert found_up[2] == pytest.approx(up[2], abs=0.13e-12)


def test_measure_steps_does_not_repeat_other_failures(monkeypatch, tmp_path):
    def run(header, netlist, folder, code, values):
        if folder.name.startswith("fine"):
            raise RuntimeError("ngspice exited with 1")
        return fake_detector([3e-12, 11e-12, 19e-12, 27e-12], [3e-12, -5e-12, -13e-12, -21e-12], [])(
            header, netlist, folder, code, values)
    monkeypatch.setattr(bench.pd_gain, "run", run)
    with pytest.raises(RuntimeError):
        bench.measure_steps("h", "n", tmp_path, 7, centres_near([3e-12, 11e-12, 19e-12, 27e-12],
                                                                 [3e-12, -5e-12, -13e-12, -21e-12]))


def test_split_walk_cuts_between_bands_into_two_halves():
    settings = [(1, 256), (1, 100), (2, 256), (2, 50), (2, 400), (4, 256), (4, 300)]
    first, second = bench.split_walk(settings)
    assert first == settings[:2] and second == settings[2:] or first == settings[:5] and second == settings[5:]
    assert abs(len(first) - len(second)) <= 3
    assert {band for band, _ in first}.isdisjoint({band for band, _ in second})
    assert bench.split_walk([(3, 256)]) == [[(3, 256)]]


def test_lock_walk_codes_place_each_n_in_its_band():
    # mid codes 18% apart from 1400 MHz: 1600 MHz (N = 8) lies nearest band 1 (1652 MHz), 3.1% below
    # its mid code
    mid = {band: 1400.0 * 1.18 ** band for band in range(8)}
    codes = bench.lock_walk_codes(mid)
    bands = bench.lock_bands(mid)
    assert bands[8] == 1 and bands[16] == 5
    expected = 256 + (1600 - mid[1]) / mid[1] / bench.DCO_TUNING * 511
    assert min(codes[1]) == round(expected) and min(codes[1]) < 256 - bench.DCO_NEAR_MID
    # a lock point near mid code moves out to one side, so every band gets a slope
    near = {band: 1600.0 * 1.18 ** (band - 1) * (1.0 if band != 1 else 1.004) for band in range(8)}
    assert 256 - bench.DCO_AWAY in bench.lock_walk_codes(near)[1]
    assert all(8 <= code <= 503 for band_codes in codes.values() for code in band_codes)


def test_lock_walk_of_one_n_walks_its_band_alone():
    mid = {band: 1400.0 * 1.18 ** band for band in range(8)}
    assert list(bench.lock_walk_codes(mid, (16,))) == [5]
    assert bench.lock_walk_codes(mid, (16,))[5] < bench.lock_walk_codes(mid)[5]
    assert list(bench.lock_walk_codes(mid, (8,))) == [1]


def test_band_ends_extend_fitted_bands_and_scale_the_rest():
    mid = {band: 1000.0 * 1.2 ** band for band in range(8)}
    curve = {(band, 256): value for band, value in mid.items()}
    curve[(3, 128)] = mid[3] * (1 - 0.05)
    curve[(3, 384)] = mid[3] * (1 + 0.06)
    ends = bench.band_ends(curve, mid)
    # band 3: the line through 128 and 256 down to 0, through 256 and 384 up to 511
    assert ends[(3, 0)] == pytest.approx(mid[3] * 0.90)
    assert ends[(3, 511)] == pytest.approx(mid[3] * (1 + 0.06 * 255 / 128))
    # band 6 has its mid code only and takes band 3's relative ends
    assert ends[(6, 0)] / mid[6] == pytest.approx(0.90)
    assert ends[(6, 511)] / mid[6] == pytest.approx(ends[(3, 511)] / mid[3])
    with pytest.raises(RuntimeError):
        bench.band_ends({(band, 256): value for band, value in mid.items()}, mid)


def pwl_points(line):
    words = line[line.index("(") + 1:line.rindex(")")].replace("+", " ").split()
    return np.array([(float(time), float(value)) for time, value in zip(words[0::2], words[1::2])])


def test_shift_source_holds_each_input_in_ps_over_its_edge():
    inputs = [-3e-12, 0.0, 5e-12, 40e-12]
    line = bench.shift_source(inputs)
    assert line.startswith("vshift shift 0 pwl(")
    points = pwl_points(line)
    # ref's edge for compare k lies near PD_FIRST + k PD_PERIOD - input
    edges = bench.PD_FIRST + bench.PD_PERIOD * np.arange(len(inputs)) - np.array(inputs)
    held = np.interp(edges, points[:, 0], points[:, 1])
    assert held == pytest.approx([-3.0, 0.0, 5.0, 40.0], abs=1e-9)
    # every change lies in the middle of ref's low phase, a quarter period from either edge
    changes = points[1:][np.diff(points[:, 1]) != 0, 0]
    phase = (changes - bench.PD_FIRST) % bench.PD_PERIOD / bench.PD_PERIOD
    assert len(changes) == 3 and phase == pytest.approx([0.75] * 3, abs=1e-3)


def test_mark_source_covers_each_window_at_the_step_and_merges_overlaps():
    centres = [1e-9, 1.03e-9, 5e-9]
    times = pwl_points(bench.mark_source(centres))[1:, 0]
    assert np.all(np.diff(times) > 0) and np.all(pwl_points(bench.mark_source(centres))[:, 1] == 0)
    low, high = bench.PD_MARK_SPAN
    # the first two windows overlap and share one grid
    assert times[0] == pytest.approx(1e-9 + low) and times[-1] == pytest.approx(5e-9 + high)
    first = times[times < 3e-9]
    assert first[-1] == pytest.approx(1.03e-9 + high)
    assert np.max(np.diff(first)) <= bench.PD_MARK_STEP * (1 + 1e-6)
    assert len(first) == int(np.ceil((0.03e-9 + high - low) / bench.PD_MARK_STEP)) + 1
    with pytest.raises(ValueError):
        bench.mark_source([0.0])
    with pytest.raises(ValueError):
        bench.mark_source([])


LAG = 7.0e-12      # fb crosses this much later against ref than the sources put it
SKEW = -2.6e-12    # fb's input buffer against ref's


def fake_compares(flips, runs, lag=LAG, skew=SKEW):
    """A stand-in for detector_run: each output at its side of its flip (inputs at the crossings),
    up rising and dn falling, with the crossings lag after the sources."""
    def run(header, netlist, folder, keeper, inputs, name=None, leads=(0.0, 0.0)):
        runs.append((list(inputs), leads))
        crossed = np.asarray(inputs) + lag
        rows = []
        for output in bench.PD_OUTPUTS:
            flip = flips.get(output, flips["up0"] - 2e-12 if output == "dn0" else None)
            rows.append((crossed > flip).astype(int) if output.startswith("up") else (crossed < flip).astype(int))
        return np.array(rows), crossed, crossed + skew, (1e-12, 1e-12 + lag)
    return run


def test_fit_keeper_bisects_every_flip_to_a_picosecond(monkeypatch, tmp_path):
    flips = {"up0": 2.3e-12, "up1": 9.1e-12, "up2": 17.7e-12, "up3": 26.2e-12,
             "dn1": -5.4e-12, "dn2": -13.9e-12, "dn3": -21.6e-12}
    runs = []
    monkeypatch.setattr(bench, "detector_run", fake_compares(flips, runs))
    offset, thresholds = bench.fit_keeper("h", "n", tmp_path, 10)
    assert offset == pytest.approx(2.3e-12, abs=0.51e-12)
    expected = [(flips[f"up{k}"] - flips[f"dn{k}"]) / 2 for k in (1, 2, 3)]
    assert thresholds == pytest.approx(expected, abs=0.51e-12)
    # an aiming run, one sweep and one run a round, each round with at most one probe a flip
    assert len(runs) == 2 + bench.PD_ROUNDS and all(len(inputs) <= len(bench.PD_FLIPS) for inputs, _ in runs[2:])
    # after the aiming run the sources stand the lag ahead, so the sweep spans -40 to +40 ps at the crossings
    sweep, leads = runs[1]
    assert sweep[0] + LAG == pytest.approx(bench.PD_COARSE[0]) and sweep[-1] + LAG == pytest.approx(-bench.PD_COARSE[0])
    assert leads == pytest.approx((1e-12, 1e-12 + LAG)) and runs[0][1] == (0.0, 0.0)
    # bench pd gets the flips at the buffered inputs
    written = bench.read_flips(tmp_path / "flips.txt")
    assert written["dn0"] == pytest.approx(0.3e-12 + SKEW, abs=0.51e-12)
    assert written["up3"] == pytest.approx(26.2e-12 + SKEW, abs=0.51e-12)


def test_fit_keeper_takes_the_inputs_at_the_crossings_whatever_the_lag(monkeypatch, tmp_path):
    flips = {"up0": -1.2e-12, "up1": 6.1e-12, "up2": 14.0e-12, "up3": 21.9e-12,
             "dn1": -9.4e-12, "dn2": -16.9e-12, "dn3": -24.6e-12}
    for lag in (-12e-12, 12e-12):
        monkeypatch.setattr(bench, "detector_run", fake_compares(flips, [], lag=lag, skew=3e-12))
        offset, _ = bench.fit_keeper("h", "n", tmp_path, 10)
        assert offset == pytest.approx(-1.2e-12, abs=0.51e-12)
        assert bench.read_flips(tmp_path / "flips.txt")["up0"] == pytest.approx(1.8e-12, abs=0.51e-12)


def test_fit_keeper_sweeps_further_for_a_far_level_and_fails_past_the_reach(monkeypatch, tmp_path):
    flips = {"up0": 1.0e-12, "up1": 12.0e-12, "up2": 30.0e-12, "up3": 52.5e-12,
             "dn1": -10.0e-12, "dn2": -28.0e-12, "dn3": -47.0e-12}
    runs = []
    monkeypatch.setattr(bench, "detector_run", fake_compares(flips, runs))
    offset, thresholds = bench.fit_keeper("h", "n", tmp_path, 15)
    assert thresholds[2] == pytest.approx(49.75e-12, abs=0.51e-12)
    assert len(runs) == 4 + bench.PD_ROUNDS
    monkeypatch.setattr(bench, "detector_run", fake_compares(flips | {"up3": 400e-12}, []))
    with pytest.raises(RuntimeError):
        bench.fit_keeper("h", "n", tmp_path, 15)


def test_fit_keeper_fails_when_a_probe_lands_outside_its_bracket(monkeypatch, tmp_path):
    flips = {"up0": 2.3e-12, "up1": 9.1e-12, "up2": 17.7e-12, "up3": 26.2e-12,
             "dn1": -5.4e-12, "dn2": -13.9e-12, "dn3": -21.6e-12}
    steady = fake_compares(flips, [])
    calls = []

    def drifting(header, netlist, folder, keeper, inputs, name=None, leads=(0.0, 0.0)):
        # from the first round on, fb crosses 3 ps later than the run before showed
        calls.append(name)
        states, crossed, buffered, found = steady(header, netlist, folder, keeper, inputs, name, leads)
        extra = 3e-12 if len(calls) > 2 else 0.0
        return states, crossed + extra, buffered + extra, found

    monkeypatch.setattr(bench, "detector_run", drifting)
    with pytest.raises(ValueError, match="outside the bracket"):
        bench.fit_keeper("h", "n", tmp_path, 10)


def test_detector_offset_interpolates_between_fitted_codes_and_holds_beyond():
    entries = {("pd_offset_ps", 9, 0): 2.0, ("pd_offset_ps", 12, 0): 3.5, ("pd_threshold_ps", 9, 1): 6.0}
    assert bench.detector_offset(entries, 10) == pytest.approx(2.5e-12)
    assert bench.detector_offset(entries, 3) == pytest.approx(2.0e-12)
    assert bench.detector_offset(entries, 15) == pytest.approx(3.5e-12)
    with pytest.raises(RuntimeError):
        bench.detector_offset({("pd_threshold_ps", 9, 1): 6.0}, 10)


def test_model_binary_missing_fails_plainly(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "MODEL", tmp_path / "build" / "model" / "rufous_model")
    with pytest.raises(RuntimeError, match="make all"):
        bench.model_binary()


def test_loop_mode_fails_plainly_without_loop_run(monkeypatch):
    import types
    import benches
    empty = types.ModuleType("benches.loop")
    monkeypatch.setitem(__import__("sys").modules, "benches.loop", empty)
    monkeypatch.setattr(benches, "loop", empty, raising=False)
    with pytest.raises(RuntimeError, match="no run"):
        bench.run_loop("h", "n", "f", "p", {}, 9)


def test_print_fit_cpu_sums_the_parts(monkeypatch, tmp_path, capsys):
    keeper = bench.KEEPER_CODES[0]
    seconds = {tmp_path / "fit" / f"pd_k{keeper}": 100.0, tmp_path / "fit" / "dco_mid" / "dco_mid0": 40.0,
               tmp_path / "fit" / "noise": 20.0, tmp_path / "other": 7.0}
    monkeypatch.setattr(bench.ngspice, "_cpu_by_folder", {path.resolve(): value for path, value in seconds.items()})
    assert bench.print_fit_cpu(tmp_path / "fit") == pytest.approx(160.0)
    printed = capsys.readouterr().out
    assert f"detector keeper {keeper}: 100 s" in printed and "DCO mid-code walk: 40 s" in printed


# the DCO's white jitter through the jitter bench's functions

def test_dco_noise_calls_the_jitter_bench_as_it_stands(tmp_path, monkeypatch):
    jitter_bench = bench.jitter_bench
    isf_run = jitter_bench.isf_run
    period = 1 / 3.2e9
    phases = (np.arange(8) + 0.5) / 8
    grid = np.arange(256) / 256
    shift = -1e-13

    def fake_isf(*args, **kwargs):
        inspect.signature(isf_run).bind(*args, **kwargs)
        return phases, np.full(8, shift), period, 44e-15, 0.21, grid, 0.21 * np.sin(2 * np.pi * grid)

    def fake_ngspice(text, folder, name):
        frequency = np.logspace(3, 10, 36)
        for index in range(len(jitter_bench.HELD_FRACTIONS)):
            for kind, white in (("shared", 9e-24), ("local", 4e-24)):
                np.savetxt(Path(folder) / f"noise_{kind}_{index + 1}.txt",
                           np.column_stack([frequency, np.full(36, np.sqrt(white))]))
        lines = jitter_bench.bias_lines()
        rows = "No. of Data Rows : 36\n" * (2 * (2 + 2 * len(lines)) * len(jitter_bench.HELD_FRACTIONS))
        return rows + "".join(f"v({line}) = 0.5\nv({line}_copy) = 0.5\n" for line in lines)

    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(jitter_bench, "isf_run", fake_isf)
    monkeypatch.setattr(jitter_bench.ngspice, "run", fake_ngspice)
    jitter_s, ring_mhz = bench.dco_noise(tmp_path / "h", tmp_path / "c", tmp_path, 6, 175, 3200.0)

    # a flat ISF over the cycle: every stage sees h^2 of the shared white level
    h = 2 * np.pi * 1e-13 / (period * jitter_bench.KICK_CHARGE)
    white = jitter_bench.STAGES * h ** 2 * 9e-24
    assert ring_mhz == pytest.approx(3200.0)
    assert jitter_s == pytest.approx(np.sqrt(white / (2 * (2 * np.pi * 3.2e9) ** 2 * 3.2e9)), rel=1e-6)


# bandwidth by the loop fit, and the DCO jitter's scaling

def loop_trace(proportional, integral, gain, fraction, seed, cycles=40000, left_lock_at=None):
    """A model trace of the discrete loop in lock, the reference's edge jitter as its stimulus."""
    rng = np.random.default_rng(seed)
    reference = rng.normal(0.0, 0.5, cycles)
    walk = rng.normal(0.0, 0.5, cycles)
    feedback, words = np.zeros(cycles), np.zeros(cycles)
    total = 0.0
    for n in range(3, cycles):
        feedback[n] = feedback[n - 1] - (1 - fraction) * words[n - 2] - fraction * words[n - 3] + walk[n]
        error = feedback[n] - reference[n]
        total += error
        words[n] = gain * (proportional * error + integral * total)
    cycle = np.arange(cycles) + 30000.0
    locked = np.ones(cycles)
    state = np.full(cycles, float(bench.S_LOCKED))
    if left_lock_at is not None:
        locked[left_lock_at:] = 0
        state[left_lock_at:] = 2
    return {"cycle": cycle, "time_ns": 10.0 * cycle + 5.0 + 1e-3 * reference,
            "phase_error_ps": feedback - reference, "locked": locked, "state": state}


def test_bandwidth_fit_reads_both_gears_and_drops_a_run_that_left_lock(capsys):
    gains = bench.gear_gains()
    for gear, (proportional, integral) in gains.items():
        true = bench.model.loop_bandwidth(proportional, integral, 0.9, 0.25) * 100
        traces = {"seed 1": loop_trace(proportional, integral, 0.9, 0.25, 1),
                  "seed 2": loop_trace(proportional, integral, 0.9, 0.25, 2),
                  "seed 3": loop_trace(proportional, integral, 3.0, 0.25, 3, left_lock_at=20000)}
        bandwidth, gain = bench.bandwidth_mhz(traces, proportional, integral, 0.25)
        assert bandwidth == pytest.approx(true, rel=0.10)
        assert gain == pytest.approx(0.9, rel=0.15)
    assert "seed 3: left lock" in capsys.readouterr().out
    with pytest.raises(RuntimeError, match="every run left lock"):
        bench.bandwidth_mhz({"seed 3": loop_trace(0.25, 0.0078, 1.0, 0.25, 3, left_lock_at=100)}, 0.25, 0.0078, 0.25)


def test_bandwidth_fit_tells_twice_the_gain_bandwidth():
    proportional, integral = bench.gear_gains()["tracking"]
    low = bench.bandwidth_mhz({"seed 1": loop_trace(proportional, integral, 0.6, 0.25, 1)}, proportional, integral, 0.25)[0]
    high = bench.bandwidth_mhz({"seed 1": loop_trace(proportional, integral, 1.6, 0.25, 1)}, proportional, integral, 0.25)[0]
    assert high > 1.8 * low


def test_bandwidth_fit_fails_on_a_missing_or_garbled_trace(tmp_path):
    with pytest.raises(ValueError, match="no trace"):
        bench.model.read_trace(tmp_path / "missing.csv")
    cases = Path(__file__).parent / "cases" / "model"
    with pytest.raises(ValueError):
        bench.model.read_trace(cases / "trace_garbled.csv")
    garbled = loop_trace(0.25, 0.0078, 1.0, 0.25, 1)
    garbled["phase_error_ps"][5000] = np.nan
    with pytest.raises(ValueError):
        bench.bandwidth_mhz({"seed 1": garbled}, 0.25, 0.0078, 0.25)


def test_delay_fraction_adds_the_settling_and_the_divider():
    entries = {("dco_settle_ns", 0, 0): 1.75, ("divider_delay_ps", 16, 0): 541.0}
    assert bench.delay_fraction(entries, 16) == pytest.approx(0.2291)
    with pytest.raises(RuntimeError, match="divider_delay_ps"):
        bench.delay_fraction(entries, 8)


def test_gear_gains_read_the_logic(tmp_path):
    gains = bench.gear_gains()
    assert gains["acquisition"] == pytest.approx((0.25, 0.25 ** 2 / 8))
    assert gains["tracking"][0] == pytest.approx(0.17, abs=1e-4)
    rtl = tmp_path / "logic.sv"
    rtl.write_text("module m #(\n  parameter int GAIN_P_ACQ = 16384,\n  parameter int GAIN_I_ACQ = 512\n);\nendmodule\n")
    with pytest.raises(RuntimeError, match="GAIN_P_TRK"):
        bench.gear_gains(rtl)


def test_jitter_scaling_through_two_points_in_either_order():
    entries = bench.jitter_scaling({8: (1.2, 1600.0), 16: (0.6, 3200.0)}, 8)
    assert entries[0] == ("dco_jitter_ps", 0, 0, 1.2) and entries[1] == ("dco_jitter_mhz", 0, 0, 1600.0)
    assert entries[2][3] == pytest.approx(1.0)
    entries = bench.jitter_scaling({8: (0.6, 1600.0), 16: (1.2, 3200.0)}, 8)
    assert entries[2][3] == pytest.approx(-1.0)
    assert bench.jitter_scaling({16: (0.6, 3200.0)}, 16)[2][3] == 0.0
    with pytest.raises(RuntimeError):
        bench.jitter_scaling({8: (0.0, 1600.0), 16: (0.6, 3200.0)}, 8)
    with pytest.raises(RuntimeError):
        bench.jitter_scaling({16: (0.6, 3200.0)}, 8)


def test_noise_points_take_both_ends_of_the_lock_range():
    curve = straight_curve(1500.0, 500.0)
    points = bench.noise_points(curve)
    assert sorted(points) == [8, 16]
    for n, (band, code, ring) in points.items():
        assert ring == pytest.approx(200.0 * n)
        assert bench.lock_point(curve, n)[:2] == (band, pytest.approx(code, abs=0.5))
    # without a lock code for N = 16 the bandwidth case's point stands in
    band = bench.lock_point(curve, 16)[0]
    mid = curve[(band, 256)]
    short = {key: value for key, value in curve.items() if key[0] != band}
    short |= {(band, code): mid * (1 + 1e-5 * (code - 256)) for code in (0, 256, 511)}
    points = bench.noise_points(short)
    assert 16 not in points and len(points) == 2
