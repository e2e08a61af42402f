"""Closed loop at one corner: DCO fit, transistor run started near lock, and settling run."""

import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import model as model_bench
from measure import model as model_measure
from measure import ngspice, wave
from measure.ngspice import deck

ROOT = Path.cwd()
LIBRARY = ROOT / "build" / "cosim" / "rufous_logic.so"

N = 16
TARGET_HZ = 1.6e9
REF_PERIOD = 10e-9
LOCK_WINDOW = 20e-12
START_ERROR = 50e-12        # settling run: fb late at the first compared edge, above the 40 ps asked for
TRANSISTOR_START = 15e-12   # transistor run: inside the lock window, above the sign dead band
SIGN_DEAD_BAND = 12e-12     # errors below the detector's offset limit carry no sign
# Keeper code of an 8 ps LSB at each corner, read from bench pd_gain's 2g against the code. The pd
# bench with the logic's calibration will give it once built.
KEEPER_CODES = {"typical": 7, "slow": 10, "fast": 6}
FIT_WINDOW = 6e-9           # one band and code setting per window of the fit run
BAND_WINDOW = 4e-9          # the band only needs the nearest mid-code frequency
FIT_SETTLE = 3.5e-9         # the swing replica settles with about 0.9 ns, so a 24-code step is within a code
FINE_SPAN = 24              # codes either side of the coarse lock estimate
TRANSISTOR_CYCLES = 10
SETTLING_CYCLES = 50
CAPTURE = 12e-9             # transistor run: fb edge after this time sets the reference grid
SWITCH = 22.5e-9            # and the reference moves onto that grid here, while it is low
STEPS_PER_DCO_CYCLE = 100     # 200 costs about 250 s a reference cycle at typical
PRESET_SPAN = 8             # codes between the two preset fit runs
PRESET_SETTLE = 2           # reference cycles before the preset fit measures; the npn's thermal time constant is about 5 ns
PRESET_MEASURE = 2          # one cycle at each of the two alternating codes
MODEL_CASE = "phase_step"
STEP_AT_US = 300.0          # model: well after its cold start has locked at N = 16
CODE_LSB = 15               # vpre15 carries the code's integer LSB, bit 6 of the code in 1/64


def keeper_code():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in KEEPER_CODES:
        raise RuntimeError(f"no keeper code for corner {corner!r}")
    return KEEPER_CODES[corner]


def run_timed(deck, folder, name):
    """Run a deck and return its CPU seconds, as ngspice's own rusage prints them."""
    log = ngspice.run(deck, folder, name)
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"ngspice printed no analysis time for {name}")
    return float(found[-1])


def in_parallel(*calls):
    """Run the calls on two workers (each starts one ngspice) and return their results in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def level_source(name, node, values, times, edge=30e-12):
    """A bench source that holds values[k] from times[k] on, with real edges.

    It starts at 0 whatever values[0] is, because the whole top finds its operating point only
    with band and code low (a band 5 start did not converge in 300 s).
    """
    points = [(0.0, "0")]
    for time, before, after in zip(times, [0] + values[:-1], values):
        if before != after:
            points += [(time, f"{{{before}*vdd}}"), (time + edge, f"{{{after}*vdd}}")]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


# DCO fit: the whole analog top with the logic's side held by bench sources

def fit_deck(header, netlist, settings, window):
    """settings: (band, code) for each window, captured by the bank at the window's ref edge."""
    edges = [1e-9 + index * window for index in range(len(settings))]
    changes = [0.2e-9] + [edge - window / 2 for edge in edges[1:]]
    sources = {}
    for k in range(3):
        sources[f"vband{k}"] = level_source(f"band{k}", f"l_band{k}", [(band >> k) & 1 for band, _ in settings], changes)
    for k in range(9):
        sources[f"vcode{k}"] = level_source(f"code{k}", f"l_code{k}", [(code >> k) & 1 for _, code in settings], changes)
    params = {"window": f"{window:.4g}", "windows": len(settings), "n": N, "keeper": keeper_code()}
    return deck("loop_fit", header, netlist, params, sources), edges


def fit(header, netlist, folder, settings, name, window=FIT_WINDOW):
    text, edges = fit_deck(header, netlist, settings, window)
    cpu = run_timed(text, folder, name)
    data = ngspice.read_wrdata(folder / "fit.dat")
    (folder / "fit.dat").rename(folder / f"{name}.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    settle = window - (FIT_WINDOW - FIT_SETTLE)
    frequencies = []
    for edge, (band, code) in zip(edges, settings):
        inside = (data[:, 0] > edge + settle) & (data[:, 0] < edge + window - 0.1e-9)
        try:
            if window == BAND_WINDOW:
                # The band scan reads the ring itself, twice the output, because the lowest
                # band's output gives fewer than two edges in its short window.
                ring = data[inside, 3] - data[inside, 5]
                frequencies.append(wave.frequency(data[inside, 0], ring, 0.0) / 2)
            else:
                frequencies.append(wave.frequency(data[inside, 0], data[inside, 1], vdd / 2))
        except ValueError as error:
            raise RuntimeError(f"{name}: the output does not toggle at band {band} code {code} "
                               f"({error})") from None
    print(f"cpu: {name} {cpu:.0f} s")
    return np.array(frequencies), cpu


def line_code(codes, frequencies, target):
    """Slope, offset and the code that reaches target on the straight line through the points."""
    if not np.all(np.isfinite(frequencies)):
        raise ValueError(f"a fit frequency is missing: {list(frequencies)}")
    slope, offset = np.polyfit(np.asarray(codes, float), np.asarray(frequencies, float), 1)
    if not slope > 0:
        raise RuntimeError(f"the DCO does not speed up with code between codes {list(codes)}")
    code = (target - offset) / slope
    if not 0 <= code <= 511:
        raise RuntimeError(f"{target / 1e9:.4f} GHz needs code {code:.1f}, outside 0 to 511")
    return slope, offset, code


def coarse_lock_point(header, netlist, folder):
    """Band by the nearest mid-code frequency, then a lock estimate from a straight line in that band.

    Returns the band, the estimate, the output frequencies (band scan at code 256 and the band's
    codes) and the CPU seconds.
    """
    mid, cpu_bands = fit(header, netlist, folder, [(band, 256) for band in range(8)], "fit_bands", BAND_WINDOW)
    for band, frequency in enumerate(mid):
        print(f"fit: band {band} code 256: {frequency / 1e9:.4f} GHz")
    band = int(np.argmin(np.abs(mid - TARGET_HZ)))
    codes = [128, 256, 384]
    frequencies, cpu_codes = fit(header, netlist, folder, [(band, code) for code in codes], "fit_codes")
    print(f"fit: band {band}, codes {codes}: " + ", ".join(f"{value / 1e9:.5f}" for value in frequencies) + " GHz")
    try:
        _, _, code = line_code(codes, frequencies, TARGET_HZ)
    except RuntimeError as error:
        where = " (the top band)" if band == 7 else " (the bottom band)" if band == 0 else ""
        raise RuntimeError(f"no lock point in band {band}{where} at this corner: {error}") from None
    print(f"fit: lock estimate {code:.2f}")
    return band, code, {"bands": mid, "codes": dict(zip(codes, frequencies))}, cpu_bands + cpu_codes


def detector_value(data, first):
    """d2 of the logic (two's complement, in half LSB) from its four wrdata columns, sign first."""
    levels = data[:, first:first + 8:2] > float(os.environ["SIGNOFF_VDD"]) / 2
    return -8 * levels[:, 0] + 4 * levels[:, 1] + 2 * levels[:, 2] + levels[:, 3]


# preset fit: the transistor run's own deck with the logic held in reset

def preset_fit_run(header, netlist, folder, band, code):
    """Mean output frequency over whole reference cycles at code + 1/2, and the run's CPU seconds."""
    text, (start, stop) = transistor_deck(header, netlist, band, code, preset_fit=True)
    cpu = run_timed(text, folder, f"preset_fit_{code}")
    data = ngspice.read_wrdata(folder / f"preset_{code}.dat")
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    return wave.frequency(data[inside, 0], data[inside, 3], float(os.environ["SIGNOFF_VDD"]) / 2), cpu


def preset_lock_point(header, netlist, folder, band, estimate):
    """Lock code from two preset fit runs side by side, a few codes either side of the estimate."""
    low = int(np.clip(2 * round(estimate / 2) - PRESET_SPAN // 2, 0, 510 - PRESET_SPAN))
    codes = [low, low + PRESET_SPAN]
    results = in_parallel(*(lambda code=code: preset_fit_run(header, netlist, folder, band, code)
                            for code in codes))
    frequencies = [frequency for frequency, _ in results]
    slope, offset, code = line_code([value + 0.5 for value in codes], frequencies, TARGET_HZ)
    print(f"preset fit: band {band}, codes {codes[0]}.5 and {codes[1]}.5: "
          + ", ".join(f"{value / 1e9:.5f}" for value in frequencies)
          + f" GHz, lock code {code:.2f}, {slope / 1e6:.3f} MHz a code, "
          f"Kdco {slope / TARGET_HZ * REF_PERIOD * 1e12:.2f} ps a code a cycle")
    for (_, cpu), value in zip(results, codes):
        print(f"cpu: preset_fit_{value} {cpu:.0f} s")
    return code, slope, offset, codes, sum(cpu for _, cpu in results)


# transistor run

def transistor_deck(header, netlist, band, code, preset_fit=False):
    """The whole loop on transistors, with the reference moved onto the fb grid before release.

    With preset_fit the same deck keeps the logic in reset and the reference on its first grid, and
    the preset code (even) and the next one alternate at every falling edge of ref, as the modulator
    does at a fraction of 1/2. It returns the window to measure instead of the stop time.
    """
    if preset_fit and code % 2:
        raise ValueError(f"the preset fit toggles the LSB of an even code, not {code}")
    stop = SWITCH + 2e-9 + (TRANSISTOR_CYCLES + 1.6) * REF_PERIOD
    params = {"band": band, "code": f"{code:.9g}", "n": N, "keeper": keeper_code(),
              "period": f"{REF_PERIOD:.4g}", "capture": f"{CAPTURE:.4g}", "switch": f"{SWITCH:.4g}",
              "first_after": f"{SWITCH + 2e-9:.4g}", "start": f"{TRANSISTOR_START:.4g}",
              "tstep": f"{1 / (2 * TARGET_HZ * STEPS_PER_DCO_CYCLE):.4g}"}
    if not preset_fit:
        return deck("loop_transistor", header, netlist, params | {"stop": f"{stop:.5g}"}), stop

    rises = [6e-9 + index * REF_PERIOD for index in range(PRESET_SETTLE + PRESET_MEASURE + 1)]
    falls = [rise + REF_PERIOD / 2 for rise in rises[:-1]]
    params |= {"release": 0, "switch": 1, "stop": f"{rises[-1] + 0.3e-9:.5g}"}
    sources = {f"vpre{CODE_LSB}": level_source(f"pre{CODE_LSB}", f"pre{CODE_LSB}_a",
                                               [index % 2 for index in range(1, len(falls) + 1)], falls)}
    control = ["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
               f"wrdata preset_{code}.dat v(ref_in) v(clk_out)", "rusage all"]
    text = deck("loop_transistor", header, netlist, params, sources, control)
    return text, (rises[PRESET_SETTLE], rises[-1])


def transistor_run(header, netlist, folder, band, code):
    text, stop = transistor_deck(header, netlist, band, code)
    cpu = run_timed(text, folder, "transistor")
    data = ngspice.read_wrdata(folder / "transistor.dat")
    release_edge = float(data[-1, 23])
    if not SWITCH < release_edge < stop - TRANSISTOR_CYCLES * REF_PERIOD:
        raise RuntimeError(f"the first compared edge at {release_edge * 1e9:.2f} ns is outside the run")
    print(f"transistor run: fb held at {(CAPTURE + data[-1, 25]) * 1e9:.3f} ns, first compared edge at "
          f"{release_edge * 1e9:.3f} ns")
    return data, release_edge, cpu, stop


def transistor_figures(data, release_edge, cpu, stop):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_cml = float(os.environ["SIGNOFF_VDD_CML"])
    t = data[:, 0]
    ref = wave.crossings(t, data[:, 1], vdd / 2)
    fb = wave.crossings(t, data[:, 3], vdd / 2)
    clk = wave.crossings(t, data[:, 5], vdd / 2)
    ref = ref[ref > release_edge - 1e-12]
    errors = wave.phase_errors(ref, fb)
    samples = np.interp(ref + 9e-9, t, detector_value(data, 15))
    valid = ref + 9e-9 < t[-1]
    cycles = len(errors)
    print("transistor run B: cycle, phase error (ps), detector value (LSB)")
    for index in range(cycles):
        print(f"  {index:3d}  {errors[index] * 1e12:8.2f}  {samples[index] / 2 if valid[index] else float('nan'):5.1f}")

    count = wave.count_errors(clk, fb[fb > release_edge], N)
    signed = np.isfinite(errors) & valid
    signs = wave.sign_errors(errors[signed], samples[signed], SIGN_DEAD_BAND)
    jitter = wave.period_jitter_pp(in_lock_periods(clk, ref, errors, LOCK_WINDOW))
    # time-weighted mean over the run after release: the solver's points crowd at the edges
    window = t > release_edge
    span = t[window][-1] - t[window][0]
    energy = np.trapezoid(-data[window, 7] * vdd - data[window, 9] * vdd_cml, t[window])
    power = float(energy / span)
    return {"errors": errors, "count": count, "signs": signs, "jitter": jitter, "power": power,
            "cpu_per_cycle": cpu / (stop / REF_PERIOD), "cycles": cycles}


def in_lock_periods(edges, ref, errors, window):
    """Periods of the output edges that lie inside reference cycles with both ends in lock.

    errors[k] is the phase error at ref[k]; a cycle counts when |error| is within the window at its
    start and at its end. No cycle in lock raises, because the jitter figure would mean nothing.
    """
    edges, ref, errors = (np.asarray(values, dtype=float) for values in (edges, ref, errors))
    if len(ref) != len(errors):
        raise ValueError("one phase error is needed for each reference edge")
    inside = np.isfinite(errors) & (np.abs(errors) <= window)
    periods = []
    for index in np.flatnonzero(inside[:-1] & inside[1:]):
        cycle = edges[(edges >= ref[index]) & (edges < ref[index + 1])]
        periods.extend(np.diff(cycle))
    if len(periods) < 2:
        raise ValueError("no reference cycle in lock, so no in-lock period jitter")
    return np.array(periods)


# settling run: behavioural DCO fitted at this corner, exact divider, transistor detector, logic

def settling_deck(header, netlist, band, code, slope, offset):
    release = 30e-9
    params = {"band": band, "code": f"{code:.9g}", "n": N, "keeper": keeper_code(),
              "slope": f"{slope:.9e}", "offset": f"{offset:.9e}", "start_error": f"{START_ERROR:.4g}",
              "period": f"{REF_PERIOD:.4g}", "release": f"{release:.4g}", "cycles": SETTLING_CYCLES}
    return deck("loop_settling", header, netlist, params), release


def settling_run(header, netlist, folder, band, code, slope, offset):
    text, release = settling_deck(header, netlist, band, code, slope, offset)
    cpu = run_timed(text, folder, "settling")
    data = ngspice.read_wrdata(folder / "settling.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data[:, 0]
    ref = wave.crossings(t, data[:, 1], vdd / 2)
    fb = wave.crossings(t, data[:, 3], vdd / 2)
    ref = ref[ref > release - 0.5 * REF_PERIOD]
    errors = wave.phase_errors(ref, fb)
    codes = np.interp(ref + 1e-9, t, data[:, 7])
    samples = np.interp(ref + 9e-9, t, detector_value(data, 11))
    print("settling run: cycle, phase error (ps), detector value (LSB), code")
    for index, error in enumerate(errors):
        print(f"  {index:3d}  {error * 1e12:8.2f}  {samples[index] / 2:5.1f}  {codes[index]:6.1f}")
    return errors, cpu


# model agreement: the real-number model fitted from this bench's runs, stepped as the transistor run

def analysis_seconds(log):
    """CPU seconds that an ngspice log prints, or 0 for a run that printed none."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", Path(log).read_text(), re.MULTILINE)
    return float(found[-1]) if found else 0.0


def block_fits(header, netlist, folder):
    """The detector at this corner's keeper code and the divider's delay at N, as bench model fits them."""
    keeper = keeper_code()
    for sweep in model_bench.PD_SWEEPS:
        offset, thresholds = model_bench.detector_run(header, netlist, folder, keeper, sweep)
        if np.all(np.isfinite(thresholds)):
            break
    else:
        raise RuntimeError(f"keeper code {keeper}: a detector threshold lies beyond the widest sweep")
    delay = model_bench.divider_run(header, netlist, folder, N)
    print(f"model fit: keeper {keeper}: offset {offset * 1e12:+.2f} ps, thresholds "
          + " ".join(f"{value * 1e12:.2f}" for value in thresholds)
          + f" ps; divider N = {N}: {delay * 1e12:.1f} ps", flush=True)
    return offset, thresholds, delay


def dco_table(band, coarse, slope, offset, codes):
    """DCO frequency (Hz, twice the output) at (band, code) for every band, codes 0 and 511 included.

    The lock band follows the preset fit's line between the preset codes and the coarse fit outside
    them, scaled to meet the line at the lock point, because the coarse fit reads the DCO early in its
    creep. The other bands are their code 256 point with the same scale and the lock band's shape.
    """
    points = sorted(coarse["codes"].items())
    spans = [code for code, _ in points]
    values = [value for _, value in points]
    lock = (TARGET_HZ - offset) / slope
    scale = TARGET_HZ / np.interp(lock, spans, values)
    shape = {code: value * scale for code, value in points}
    for end, (first, second) in ((0, (0, 1)), (511, (-2, -1))):
        left, right = spans[first], spans[second]
        shape[end] = scale * (values[first] + (values[second] - values[first]) * (end - left) / (right - left))
    for code in codes:
        shape[code] = offset + slope * code
    if any(value <= 0 for value in shape.values()):
        raise RuntimeError("the DCO table extends to a frequency of 0 or less")
    table = {}
    for other in range(8):
        ratio = 1.0 if other == band else coarse["bands"][other] * scale / shape[256]
        for code in (0, 256, 511) if other != band else shape:
            table[(other, code)] = 2 * shape[code] * ratio
    return table


def model_parameters(path, band, coarse, slope, offset, codes, blocks):
    pd_offset, thresholds, delay = blocks
    keeper = keeper_code()
    entries = [("dco_mhz", b, c, value / 1e6) for (b, c), value in sorted(dco_table(band, coarse, slope, offset, codes).items())]
    entries += [("divider_delay_ps", n, 0, delay * 1e12) for n in range(8, 17)]
    entries += [("pd_offset_ps", 0, 0, pd_offset * 1e12)]
    entries += [("pd_threshold_ps", code, level, value * 1e12) for code in range(16)
                for level, value in zip(model_measure.LEVELS, thresholds)]
    entries += [("ref_jitter_ps", 0, 0, 0.0), ("dco_jitter_ps", 0, 0, 0.0)]
    model_measure.write_parameters(path, [
        f"rufous-tick model parameters for the loop bench's phase step, corner {os.environ.get('SIGNOFF_CORNER')}",
        f"dco_mhz: band {band} from the preset fit's line at codes {codes} and the coarse fit scaled to it; "
        f"other bands at code 256 from the band scan, shaped as band {band}",
        f"divider_delay_ps: N = {N} only, written for every N",
        f"pd_threshold_ps: keeper code {keeper} only, written for every code; the case writes that code",
        "ref_jitter_ps and dco_jitter_ps: 0, as in the noiseless transistor run",
    ], entries)


def leading_finite(errors):
    """The errors up to the first missing one."""
    errors = np.asarray(errors, dtype=float)
    missing = np.flatnonzero(~np.isfinite(errors))
    return errors[:missing[0]] if len(missing) else errors


def step_difference_pct(transistor, model):
    """Largest difference of two phase-error sequences over their cycles, in % of the first error.

    Both start from the same error, the step, which must be at least 1 ps.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or len(transistor) < 2:
        raise ValueError("two phase-error sequences of one length, two cycles or more, are needed")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a phase error is missing (a slipped cycle or an unread edge)")
    step = abs(transistor[0])
    if step < 1e-12:
        raise ValueError(f"a step of {step * 1e12:.2f} ps is too small to judge a share of")
    return 100 * float(np.max(np.abs(transistor - model))) / step


def step_rows(trace, at_ns, cycles):
    """Trace rows of the compares at at_ns and the cycles after it, each read at the following fall of ref."""
    times = trace["time_ns"]
    first = int(np.searchsorted(times, at_ns + 0.5 * REF_PERIOD * 1e9 - 1.0))
    if first + cycles > len(times) or abs(times[first] - at_ns - 0.5 * REF_PERIOD * 1e9) > 1.0:
        raise RuntimeError(f"the model's trace has no compare at {at_ns:.1f} ns and {cycles - 1} after it")
    return slice(first, first + cycles)


def model_step(folder, params, band, transistor):
    """The model's errors (s) from a step of the transistor run's start error, one per transistor cycle."""
    at_ns = STEP_AT_US * 1e3
    values = {"keeper": keeper_code(), "start": f"{(at_ns - REF_PERIOD * 1e9 + 0.5) / 1e3:.7f}",
              "stop": f"{(at_ns - 0.5) / 1e3:.7f}", "end": f"{at_ns / 1e3 + 0.01 * (len(transistor) + 2):.7f}"}
    base, _ = model_bench.run_case(MODEL_CASE, params, folder, values | {"percent": 0}, tag="phase_step_base")
    rows = step_rows(base, at_ns, len(transistor))
    for name, wanted in (("locked", 1), ("gear", 0), ("band", band)):
        if base[name][rows.start] != wanted:
            raise RuntimeError(f"the model is not in lock in band {band} in the acquisition gear at the step "
                               f"({name} {base[name][rows.start]:g})")
    before = base["phase_error_ps"][rows.start] * 1e-12
    percent = -100 * (transistor[0] - before) / ((REF_PERIOD * 1e9 - 1.0) * 1e-9)
    stepped, _ = model_bench.run_case(MODEL_CASE, params, folder, values | {"percent": f"{percent:.6f}"},
                                      tag="phase_step")
    errors = stepped["phase_error_ps"][step_rows(stepped, at_ns, len(transistor))] * 1e-12
    print("model step: cycle, transistor run, model (ps)")
    for index, (ours, theirs) in enumerate(zip(transistor, errors)):
        print(f"  {index:3d}  {ours * 1e12:8.2f}  {theirs * 1e12:8.2f}")
    return errors


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing: run make logic")
    began = time.monotonic()

    # the detector and divider fits for the model use the core that the coarse fit leaves idle
    (band, estimate, coarse, cpu_coarse), blocks = in_parallel(
        lambda: coarse_lock_point(header, netlist, folder),
        lambda: block_fits(header, netlist, folder))
    code, slope, offset, codes, cpu_preset = preset_lock_point(header, netlist, folder, band, estimate)
    fitted = time.monotonic()

    # the two runs share nothing after the fit, so they go side by side
    (errors, cpu_settling), (data, release_edge, cpu_transistor, stop) = in_parallel(
        lambda: settling_run(header, netlist, folder, band, code, slope, offset),
        lambda: transistor_run(header, netlist, folder, band, code))
    figures = transistor_figures(data, release_edge, cpu_transistor, stop)
    done = time.monotonic()
    print(f"cpu: coarse fit {cpu_coarse:.0f} s, preset fit {cpu_preset:.0f} s, settling run "
          f"{cpu_settling:.0f} s, transistor run {cpu_transistor:.0f} s "
          f"({figures['cpu_per_cycle']:.1f} s a reference cycle at {STEPS_PER_DCO_CYCLE} points a DCO cycle)")
    print(f"wall: fit {(fitted - began) / 60:.1f} min, settling and transistor runs {(done - fitted) / 60:.1f} min")

    # each figure names its run
    print("run: start_error_ps and lock_cycles from the settling run (DCO fitted at this corner, exact "
          "divide by N, detector on transistors, logic in d_cosim)")
    print("run: count_errors, sign_errors, period_jitter_pp_ps (in-lock cycles only) and power_mw from the "
          f"transistor run ({figures['cycles']} reference cycles, every analog block on transistors)")
    for name, values in (("settling", errors), ("transistor", figures["errors"])):
        np.savetxt(folder / f"{name}_errors.csv", values * 1e12, fmt="%.3f", header=f"{name} run: phase error (ps) each reference cycle")
    ngspice.figure("start_error_ps", abs(errors[0]) * 1e12)
    ngspice.figure("lock_cycles", wave.lock_cycles(errors, LOCK_WINDOW))
    ngspice.figure("transistor_start_error_ps", abs(figures["errors"][0]) * 1e12)
    ngspice.figure("transistor_lock_cycles", wave.lock_cycles(figures["errors"], LOCK_WINDOW))
    ngspice.figure("count_errors", figures["count"])
    ngspice.figure("sign_errors", figures["signs"])
    ngspice.figure("period_jitter_pp_ps", figures["jitter"] * 1e12)
    ngspice.figure("power_mw", figures["power"] * 1e3)
    ngspice.figure("cpu_s_per_cycle", figures["cpu_per_cycle"])

    # A model that fails leaves model_error_pct unprinted, so that row fails and the others stand.
    try:
        params = folder / "model_params.txt"
        model_parameters(params, band, coarse, slope, offset, [codes[0], codes[1] + 1], blocks)
        model_bench.build_model()
        compared = leading_finite(figures["errors"])
        model_errors = model_step(folder, params, band, compared)
        ngspice.figure("model_error_pct", step_difference_pct(compared, model_errors))
    except (RuntimeError, ValueError) as error:
        print(f"loop: model agreement: {error}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    rest = usage.ru_utime + usage.ru_stime - cpu_coarse - cpu_preset - cpu_settling - cpu_transistor
    print(f"cpu: the rest (detector and divider fits, model build and runs, ngspice start-up) {rest:.0f} s")
    ngspice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    ngspice.figure("wall_minutes", (time.monotonic() - began) / 60)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
