"""Known-answer tests of the model bench's own helpers."""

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
    text = bench.deck("model_pd", "header.spice", "cells.spice", params={"keeper": 11, "tstep": "2p"})
    assert ".param keeper=11 " in text and " tstep=2p " in text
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


def test_inner_sweep_covers_both_sides_of_the_offset():
    start, step, compares = bench.inner_sweep(3e-12, 20e-12)
    stop = start + step * (compares - 1)
    assert step == bench.PD_STEP
    assert start <= 3e-12 - 1.3 * 20e-12 and stop >= 3e-12 + 1.3 * 20e-12
    assert compares < 81
    # a wider level widens the sweep
    assert bench.inner_sweep(3e-12, 40e-12)[2] > compares


def test_step_sweep_holds_every_threshold_at_the_step():
    values = bench.step_sweep(5e-12, 26e-12, 1e-12)
    stop = values["tstart"] + values["tstep"] * (values["cycles"] - 1)
    assert values["tstep"] == 1e-12
    assert values["tstart"] <= 5e-12 - 1.3 * 26e-12 and stop >= 5e-12 + 1.3 * 26e-12
    assert values["period"] == bench.pd_gain.STEP_RUN["period"]


def fake_detector(up_thresholds, dn_thresholds, runs):
    """A stand-in for pd_gain.run: outputs that flip exactly at the given input times."""
    def run(header, netlist, folder, code, values):
        runs.append(values)
        inputs = values["tstart"] + values["tstep"] * np.arange(values["cycles"])
        states = {f"up{k}": (inputs > up).astype(int) for k, up in enumerate(up_thresholds)}
        states |= {f"dn{k}": (inputs < dn).astype(int) for k, dn in enumerate(dn_thresholds)}
        return {"inputs": inputs, "states": states}
    return run


def test_measure_steps_refines_each_threshold(monkeypatch, tmp_path):
    up = [3.1e-12, 11.3e-12, 19.6e-12, 27.2e-12]
    dn = [2.9e-12, -5.2e-12, -13.9e-12, -21.4e-12]
    runs = []
    monkeypatch.setattr(bench.pd_gain, "run", fake_detector(up, dn, runs))
    found_up, found_dn, coarse = bench.measure_steps("h", "n", tmp_path, 7, 3e-12, 24e-12)
    # the fine sweep halves 0.25 ps, so every threshold comes back within 0.125 ps
    assert found_up == pytest.approx(up, abs=0.13e-12)
    assert found_dn == pytest.approx(dn, abs=0.13e-12)
    steps = bench.pd_gain.steps(found_up, found_dn)
    assert steps == pytest.approx([8.2e-12, 8.3e-12, 7.6e-12, 8.1e-12, 8.7e-12, 7.5e-12], abs=0.26e-12)
    assert coarse == pytest.approx(steps, abs=1.01e-12)
    assert runs[0]["tstep"] == 1e-12 and all(values["tstep"] == bench.PD_FINE for values in runs[1:])
    assert len(runs) == 9


def test_measure_steps_fails_when_a_threshold_is_out_of_reach(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.pd_gain, "run", fake_detector([3e-12, 11e-12, 19e-12, 90e-12],
                                                            [3e-12, -5e-12, -13e-12, -21e-12], []))
    with pytest.raises(RuntimeError):
        bench.measure_steps("h", "n", tmp_path, 7, 3e-12, 24e-12)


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
        if folder.name == "fine_up2_1":
            stopped.append(folder)
            raise RuntimeError("ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-08")
        return clean(header, netlist, folder, code, values)

    monkeypatch.setattr(bench.pd_gain, "run", run)
    found_up, _, _ = bench.measure_steps("h", "n", tmp_path, 7, 3e-12, 24e-12)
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
        bench.measure_steps("h", "n", tmp_path, 7, 3e-12, 24e-12)


def shared_fit_setup(monkeypatch, tmp_path, corner="typical"):
    """A fake fit that counts its calls and writes a two-entry table."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f"* {corner}\n")
    netlist.write_text(".subckt a\n.ends\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "FITS", tmp_path / "build" / "fit")
    monkeypatch.setattr(bench, "build_model", lambda: None)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    calls = []

    def fake_fit(header, netlist, folder):
        calls.append(folder)
        path = folder / "model_params.txt"
        path.write_text("dco_mhz 2 0 790.5\ndco_mhz 2 511 1010.25\ndco_jitter_ps 0 0 0.3\n")
        return path, {}

    monkeypatch.setattr(bench, "fit", fake_fit)
    return header, netlist, calls


def test_shared_fit_fits_once_and_reads_back(monkeypatch, tmp_path):
    header, netlist, calls = shared_fit_setup(monkeypatch, tmp_path)
    params, curve, _ = bench.shared_fit(header, netlist, "model")
    again, curve_again, _ = bench.shared_fit(header, netlist, "pd")
    assert len(calls) == 1 and again == params
    assert curve == curve_again == {(2, 0): 790.5, (2, 511): 1010.25}
    assert bench.model.read_parameters(bench.quiet_path(params))[("dco_jitter_ps", 0, 0)] == 0


def test_shared_fit_fits_again_after_a_stopped_fit_or_a_changed_corner(monkeypatch, tmp_path):
    header, netlist, calls = shared_fit_setup(monkeypatch, tmp_path)
    params, _, _ = bench.shared_fit(header, netlist, "model")
    (params.parent / "fit.done").unlink()
    bench.shared_fit(header, netlist, "pd")
    assert len(calls) == 2 and calls[0] == calls[1]
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    bench.shared_fit(header, netlist, "pd")
    assert len(calls) == 3 and calls[2] != calls[0]


def test_shared_fit_fails_on_a_table_without_dco_entries(monkeypatch, tmp_path):
    header, netlist, calls = shared_fit_setup(monkeypatch, tmp_path)

    def empty_fit(header, netlist, folder):
        path = folder / "model_params.txt"
        path.write_text("dco_jitter_ps 0 0 0.3\n")
        return path, {}

    monkeypatch.setattr(bench, "fit", empty_fit)
    with pytest.raises(RuntimeError):
        bench.shared_fit(header, netlist, "model")


def test_shared_fit_is_shared_between_benches_whose_cells_differ_in_comments_only(monkeypatch, tmp_path):
    header, netlist, calls = shared_fit_setup(monkeypatch, tmp_path)
    netlist.write_text("* The cells of bench model\n.subckt a\n.ends\n")
    bench.shared_fit(header, netlist, "model")
    netlist.write_text("* The cells of bench pd\n.subckt a\n.ends\n")
    bench.shared_fit(header, netlist, "pd")
    netlist.write_text("* The cells of bench pd\n.subckt b\n.ends\n")
    bench.shared_fit(header, netlist, "pd")
    assert len(calls) == 2 and calls[0] != calls[1]


def test_shared_fit_fits_again_after_a_subcircuit_changes(monkeypatch, tmp_path):
    header, netlist, calls = shared_fit_setup(monkeypatch, tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "divider.sp").write_text(".subckt divider fb\n.ends\n")
    bench.shared_fit(header, netlist, "model")
    (tmp_path / "spice" / "divider.sp").write_text(".subckt divider fb\nxdrive fb q buf\n.ends\n")
    bench.shared_fit(header, netlist, "model")
    assert len(calls) == 2 and calls[0] != calls[1]
