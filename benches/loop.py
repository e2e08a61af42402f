"""Closed loop at one corner: preset fit, settling and transistor runs, and the model's phase step.

benches/model.py runs this as its mode loop, after it has built the model, fitted it and run the
logic's keeper calibration.
"""

import os
import re
import sys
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
TRANSISTOR_START = 15e-12   # transistor run: inside the lock window
TRANSISTOR_CYCLES = 14
PHASE_STEP = 40e-12         # transistor run: ref's edges delayed this much from compare STEP_CYCLE on
STEP_CYCLE = 2
STEP_IN_LOW = 0.7           # the delay ramps in this far into the period before that compare, while ref is low
SETTLING_CYCLES = 50
CAPTURE = 12e-9             # transistor run: fb edge after this time sets the reference grid
SWITCH = 22.5e-9            # and the reference moves onto that grid here, while it is low
STEPS_PER_DCO_CYCLE = 50    # 6.25 ps; 100 points cost 1.6 times the CPU (doc/notes/loop-cpu-time.md)
PRESET_SETTLE = 2           # reference cycles before the preset fit measures
PRESET_MEASURE = 2          # one cycle at each of the two alternating codes
PRESET_FIRST_RISE = 6e-9
CODE_LSB = 15               # vpre15 carries the code's integer LSB, bit 6 of the code in 1/64
READ_AFTER = 9e-9           # logic outputs read this long after each compared edge, before the next
MODEL_CASE = "phase_step"
STEP_AT_US = 600.0          # model: the cold start has locked at N = 16 at every corner by then
STEP_WINDOW_NS = REF_PERIOD * 1e9 - 1.0
MODEL_LOCKED_STATE = 11     # the sequencer's S_LOCKED


def run_timed(deck_text, folder, name):
    """Run a deck and return its CPU seconds, as ngspice's own rusage prints them."""
    log = ngspice.run(deck_text, folder, name)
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
    """A bench source that holds values[k] from times[k] on, with real edges, starting at 0."""
    points = [(0.0, "0")]
    for time, before, after in zip(times, [0] + values[:-1], values):
        if before != after:
            points += [(time, f"{{{before}*vdd}}"), (time + edge, f"{{{after}*vdd}}")]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def detector_value(data, first):
    """d2 of the logic (two's complement, in half LSB) from its four wrdata columns, sign first."""
    levels = data[:, first:first + 8:2] > float(os.environ["SIGNOFF_VDD"]) / 2
    return -8 * levels[:, 0] + 4 * levels[:, 1] + 2 * levels[:, 2] + levels[:, 3]


# lock point from the fit's DCO table, then one preset fit run under the loop's own conditions

def table_lock_point(curve):
    """Band, code and the output's step a code (Hz) where the fit's table reaches 2N times the reference."""
    band, code, step = model_bench.lock_point(curve, N)
    if code is None:
        raise RuntimeError(f"{2 * TARGET_HZ / 1e6:.0f} MHz lies outside band {band} of the fitted DCO table")
    return band, code, step * TARGET_HZ


def table_gain(slope, target=TARGET_HZ):
    """The slope (Hz a code) as the band table stores it for the filter: a fraction of frequency a
    code, in 2^-24."""
    gain = int(round(slope / target * 2 ** 24))
    if not 0 < gain < 2 ** 16:
        raise ValueError(f"a slope of {slope / 1e6:.4g} MHz a code does not fit the table's 16 bits")
    return gain


def preset_code(measured_code, frequency, slope, target=TARGET_HZ):
    """The code that reaches target from one measured point along the table's slope (Hz a code)."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the preset fit measured no frequency ({frequency})")
    if not slope > 0:
        raise ValueError(f"the DCO table does not speed up with code ({slope:.4g} Hz a code)")
    code = measured_code + (target - frequency) / slope
    if not 0 <= code <= 511:
        raise RuntimeError(f"{target / 1e9:.4f} GHz needs code {code:.1f}, outside 0 to 511")
    return code


def preset_window():
    """Rising edges of ref where the preset fit's code toggles, and the window (s) that it measures.

    The window holds PRESET_MEASURE whole cycles, an even number, so that both codes get equal time.
    """
    rises = [PRESET_FIRST_RISE + index * REF_PERIOD for index in range(PRESET_SETTLE + PRESET_MEASURE + 1)]
    falls = [rise + REF_PERIOD / 2 for rise in rises[:-1]]
    return rises, falls, (rises[PRESET_SETTLE], rises[-1])


def preset_fit(header, netlist, folder, band, code, keeper):
    """Output frequency (Hz) at code + 1/2 on the transistor run's deck, and the run's CPU seconds."""
    text, (start, stop) = transistor_deck(header, netlist, band, code, keeper, preset_fit=True)
    cpu = run_timed(text, folder, f"preset_fit_{code}")
    data = ngspice.read_wrdata(folder / f"preset_{code}.dat")
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    return wave.frequency(data[inside, 0], data[inside, 3], float(os.environ["SIGNOFF_VDD"]) / 2), cpu


def preset(header, netlist, folder, curve, keeper):
    """Band and preset code of the transistor run, the table's slope (Hz a code), the fitted line's
    offset (Hz) and the preset fit's CPU seconds."""
    band, estimate, slope = table_lock_point(curve)
    fitted = int(np.clip(2 * round((estimate - 0.5) / 2), 0, 510))
    frequency, cpu = preset_fit(header, netlist, folder, band, fitted, keeper)
    code = preset_code(fitted + 0.5, frequency, slope)
    offset = frequency - slope * (fitted + 0.5)
    print(f"preset fit: the table puts {TARGET_HZ / 1e9:.1f} GHz at band {band} code {estimate:.2f}, "
          f"{slope / 1e6:.3f} MHz a code; codes {fitted} and {fitted + 1} alternating give "
          f"{frequency / 1e9:.5f} GHz, so the preset is code {code:.2f} ({code - estimate:+.2f} codes from the "
          f"table)", flush=True)
    return band, code, slope, offset, cpu


# transistor run

def transistor_deck(header, netlist, band, code, keeper, preset_fit=False, start=TRANSISTOR_START,
                    cycles=TRANSISTOR_CYCLES, gain=0):
    """The whole loop on transistors, with the reference moved onto the fb grid before release.

    With preset_fit the same deck keeps the logic in reset and the reference on its first grid, and
    the preset code (even) and the next one alternate at every falling edge of ref, as the modulator
    does at a fraction of 1/2. It returns the window to measure instead of the stop time.
    """
    if preset_fit and code % 2:
        raise ValueError(f"the preset fit toggles the LSB of an even code, not {code}")
    stop = SWITCH + 2e-9 + (cycles + 1.6) * REF_PERIOD
    params = {"band": band, "code": f"{code:.9g}", "n": N, "keeper": keeper,
              "period": f"{REF_PERIOD:.4g}", "capture": f"{CAPTURE:.4g}", "switch": f"{SWITCH:.4g}",
              "first_after": f"{SWITCH + 2e-9:.4g}", "start": f"{start:.4g}",
              "tstep": f"{1 / (2 * TARGET_HZ * STEPS_PER_DCO_CYCLE):.4g}", "gain": gain,
              "phase_step": 0 if preset_fit else f"{PHASE_STEP:.4g}",
              "step_after": f"{(STEP_CYCLE - 1 + STEP_IN_LOW) * REF_PERIOD:.4g}"}
    if not preset_fit:
        return deck("loop_transistor", header, netlist, params | {"stop": f"{stop:.5g}"}), stop

    rises, falls, window = preset_window()
    params |= {"release": 0, "switch": 1, "stop": f"{rises[-1] + 0.3e-9:.5g}"}
    sources = {f"vpre{CODE_LSB}": level_source(f"pre{CODE_LSB}", f"pre{CODE_LSB}_a",
                                               [index % 2 for index in range(1, len(falls) + 1)], falls)}
    control = ["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
               f"wrdata preset_{code}.dat v(ref_in) v(clk_out)", "rusage all"]
    return deck("loop_transistor", header, netlist, params, sources, control), window


def operating_point_start(folder):
    """.nodeset lines for every node of the preset fit's own deck, written by ngspice (wrnodev) 2 ps
    into a transient of that deck, leaving out the nodes that the transistor deck sets with .ic.

    The preset fit's deck is run again as it was written, with only its control lines changed,
    because Newton finds the top's operating point there and the same deck at a neighbouring code
    can fail. A plain op of that deck failed in a hand run at typical, and an op analysis does not use
    the deck's .ic lines, so a short transient is run instead.
    """
    decks = sorted(Path(folder).glob("preset_fit_*.sp"))
    if len(decks) != 1:
        raise RuntimeError(f"{len(decks)} preset fit decks in {folder}, where one is expected")
    control = ["set num_threads=1", "tran 1p 2p", "wrnodev preset_op.txt", "rusage all"]
    text, count = re.subn(r"^\.control\n(.*\n)*?\.endc", "\n".join([".control", *control, ".endc"]),
                          decks[0].read_text(), count=1, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{decks[0].name} has no .control block")
    cpu = run_timed(text, folder, "preset_op")
    return (Path(folder) / "preset_op.txt").read_text(), cpu


def start_values(written, deck_text):
    """wrnodev's .ic lines as .nodeset lines, without the nodes that the deck gives an .ic."""
    held = {name.lower() for name in re.findall(r"v\(([^)]+)\)\s*=", "\n".join(
        line for line in deck_text.splitlines() if line.lower().startswith(".ic")))}
    lines = []
    for line in written.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if not found:
            raise RuntimeError(f"unreadable line in ngspice's written operating point: {line!r}")
        if found.group(1).lower() not in held:
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not lines:
        raise RuntimeError("ngspice's written operating point holds no node")
    return lines


def transistor_run(header, netlist, folder, band, code, keeper, gain, start=TRANSISTOR_START,
                   cycles=TRANSISTOR_CYCLES):
    text, stop = transistor_deck(header, netlist, band, code, keeper, start=start, cycles=cycles, gain=gain)
    try:
        cpu = run_timed(text, folder, "transistor")
    except RuntimeError as error:
        # Newton can miss the whole top's operating point from the deck's typed start values at some
        # codes. We then start it from the preset fit deck's own operating point,
        # which changes no element of the circuit.
        if "transient op failed" not in str(error).lower():
            raise
        print(f"transistor run: no operating point from the deck's start values ({error}); run again from "
              "the preset fit deck's operating point", flush=True)
        written, op_cpu = operating_point_start(folder)
        lines = start_values(written, text)
        marker = "\n.option method=trap"
        if marker not in text:
            raise RuntimeError("benches/loop_transistor.sp has no .option method=trap line to put start values before")
        text = text.replace(marker, "\n" + "\n".join(lines) + marker, 1)
        cpu = op_cpu + run_timed(text, folder, "transistor")
    data = ngspice.read_wrdata(folder / "transistor.dat")
    release_edge = float(data[-1, 23])
    if not SWITCH < release_edge < stop - cycles * REF_PERIOD:
        raise RuntimeError(f"the first compared edge at {release_edge * 1e9:.2f} ns is outside the run")
    print(f"transistor run: fb held at {(CAPTURE + data[-1, 25]) * 1e9:.3f} ns, first compared edge at "
          f"{release_edge * 1e9:.3f} ns", flush=True)
    return data, release_edge, cpu, stop


def cycle_readings(t, values, ref, delay=READ_AFTER):
    """values at delay after each compared edge, and whether the run reaches that time."""
    times = np.asarray(ref, dtype=float) + delay
    inside = times <= t[-1]
    return np.interp(times, t, values), inside


def filter_moves(words, held):
    """The filter's move in each cycle: its word less the integral it held, both Q9.6, in codes.

    This is the correction that the cycle's detector reading adds. The change from the last
    cycle's word also carries the proportional step of the reading before, so it can fall while fb
    is still late (a reading of +3 LSB followed by +1 LSB).
    """
    words, held = (np.round(64 * np.asarray(values, dtype=float)) / 64 for values in (words, held))
    if words.shape != held.shape:
        raise ValueError("one word and one held integral are needed for each cycle")
    return words - held


def code_slips(codes, words):
    """Cycles whose written code is neither the word's integer part nor the one above it."""
    codes = np.round(np.asarray(codes, dtype=float))
    words = np.round(64 * np.asarray(words, dtype=float)) / 64
    if codes.shape != words.shape:
        raise ValueError("one code and one word are needed for each cycle")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(words))):
        raise ValueError("a code or word is not finite")
    carry = codes - np.floor(words)
    at_top = (codes == 511) & (words >= 511)
    return int(np.sum(~(((carry == 0) | (carry == 1)) | at_top)))


def transistor_figures(data, release_edge, cpu, stop, zero):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_cml = float(os.environ["SIGNOFF_VDD_CML"])
    t = data[:, 0]
    ref = wave.crossings(t, data[:, 1], vdd / 2)
    fb = wave.crossings(t, data[:, 3], vdd / 2)
    clk = wave.crossings(t, data[:, 5], vdd / 2)
    ref = ref[ref > release_edge - 1e-12]
    errors = wave.phase_errors(ref, fb)
    samples, valid = cycle_readings(t, detector_value(data, 15), ref)
    codes, _ = cycle_readings(t, data[:, 27], ref)
    words, _ = cycle_readings(t, data[:, 29], ref)
    held, _ = cycle_readings(t, data[:, 31], ref)
    moves = filter_moves(words, held)
    cycles = len(errors)
    print("transistor run: cycle, phase error (ps), detector value (LSB), written code, filter word, "
          "held integral, move (codes)")
    for index in range(cycles):
        if valid[index]:
            print(f"  {index:3d}  {errors[index] * 1e12:8.2f}  {samples[index] / 2:5.1f}  {codes[index]:5.0f}  "
                  f"{words[index]:10.4f}  {held[index]:10.4f}  {moves[index]:+8.4f}")
        else:
            print(f"  {index:3d}  {errors[index] * 1e12:8.2f}  (the run ends before the logic's outputs are read)")

    count = wave.count_errors(clk, fb[fb > release_edge], N)
    judged = valid & np.isfinite(errors) & (np.abs(np.nan_to_num(errors, nan=1.0)) <= LOCK_WINDOW)
    if not np.any(judged):
        raise RuntimeError("no cycle of the transistor run is in lock, so no sign is judged")
    signs = wave.sign_errors(errors[judged], moves[judged], zero)
    slips = code_slips(codes[judged], words[judged])
    jitter = wave.period_jitter_pp(in_lock_periods(clk, ref, errors, LOCK_WINDOW))
    # time-weighted mean over the run after release: the solver's points crowd at the edges
    window = t > release_edge
    span = t[window][-1] - t[window][0]
    energy = np.trapezoid(-data[window, 7] * vdd - data[window, 9] * vdd_cml, t[window])
    return {"errors": errors, "count": count, "signs": signs + slips, "judged": int(np.sum(judged)),
            "slips": slips, "jitter": jitter, "power": float(energy / span),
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

def settling_deck(header, netlist, band, code, slope, offset, keeper):
    release = 30e-9
    params = {"band": band, "code": f"{code:.9g}", "n": N, "keeper": keeper,
              "slope": f"{slope:.9e}", "offset": f"{offset:.9e}", "start_error": f"{START_ERROR:.4g}",
              "period": f"{REF_PERIOD:.4g}", "release": f"{release:.4g}", "cycles": SETTLING_CYCLES,
              "gain": table_gain(slope)}
    return deck("loop_settling", header, netlist, params), release


def settling_run(header, netlist, folder, band, code, slope, offset, keeper):
    text, release = settling_deck(header, netlist, band, code, slope, offset, keeper)
    cpu = run_timed(text, folder, "settling")
    data = ngspice.read_wrdata(folder / "settling.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data[:, 0]
    ref = wave.crossings(t, data[:, 1], vdd / 2)
    fb = wave.crossings(t, data[:, 3], vdd / 2)
    ref = ref[ref > release - 0.5 * REF_PERIOD]
    errors = wave.phase_errors(ref, fb)
    codes = np.interp(ref + 1e-9, t, data[:, 7])
    samples = np.interp(ref + READ_AFTER, t, detector_value(data, 11))
    print("settling run: cycle, phase error (ps), detector value (LSB), code")
    for index, error in enumerate(errors):
        print(f"  {index:3d}  {error * 1e12:8.2f}  {samples[index] / 2:5.1f}  {codes[index]:6.1f}")
    return errors, cpu


# model agreement: the fit's model started from the transistor run's own state

def noiseless_parameters(params, path):
    """A copy of the parameter file with the reference's and the DCO's jitter at 0, as in the
    noiseless transistor run."""
    text = Path(params).read_text()
    for name in ("ref_jitter_ps", "dco_jitter_ps"):
        text, count = re.subn(rf"^{name} 0 0 \S+$", f"{name} 0 0 0", text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{params} has no single {name} entry")
    Path(path).write_text("# reference and DCO jitter set to 0 for the loop bench's phase step\n" + text)
    return Path(path)


def step_percent(target, before, window_ns=STEP_WINDOW_NS):
    """DCO drift (%) over window_ns that moves the next compare's error from before to target (s).

    A faster DCO brings fb earlier, so a later fb needs a negative drift.
    """
    if not (np.isfinite(target) and np.isfinite(before)) or window_ns <= 0:
        raise ValueError("the step needs a finite target, start and window")
    return -100 * (target - before) / (window_ns * 1e-9)


def leading_finite(errors):
    """The errors up to the first missing one."""
    errors = np.asarray(errors, dtype=float)
    missing = np.flatnonzero(~np.isfinite(errors))
    return errors[:missing[0]] if len(missing) else errors


def step_difference_pct(transistor, model, step):
    """Largest difference of two phase-error sequences over their cycles, in % of the phase step.

    Both start from the same error, and the step must be at least 1 ps.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or len(transistor) < 2:
        raise ValueError("two phase-error sequences of one length, two cycles or more, are needed")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a phase error is missing (a slipped cycle or an unread edge)")
    step = abs(step)
    if not step >= 1e-12:
        raise ValueError(f"a step of {step * 1e12:.2f} ps is too small to judge a share of")
    return 100 * float(np.max(np.abs(transistor - model))) / step


def step_rows(trace, at_ns, cycles):
    """Trace rows of the compares at at_ns and the cycles after it, each read at the following fall of ref."""
    times = trace["time_ns"]
    first = int(np.searchsorted(times, at_ns + 0.5 * REF_PERIOD * 1e9 - 1.0))
    if first + cycles > len(times) or abs(times[first] - at_ns - 0.5 * REF_PERIOD * 1e9) > 1.0:
        raise RuntimeError(f"the model's trace has no compare at {at_ns:.1f} ns and {cycles - 1} after it")
    return slice(first, first + cycles)


def model_step(folder, params, curve, keeper, band, code, fitted_hz, transistor):
    """The model's errors (s), one per transistor cycle, started from the transistor run's state.

    The model's DCO runs at the frequency that the preset fit gives at the preset code (fitted_hz)
    by a drift held on its table from the step on. The step's drift reaches the DCO through the code
    path's lag, so part of it lands after the compare; one further run scales it by what it missed.
    """
    at_ns = STEP_AT_US * 1e3
    code64 = int(round(code * 64))
    table_hz = model_bench.curve_mhz(curve, band, code) * 1e6 / 2
    hold = 100 * (fitted_hz / table_hz - 1)
    values = {"keeper": keeper, "band": band, "code64": code64, "hold": f"{hold:.6f}",
              "start": f"{(at_ns - STEP_WINDOW_NS - 0.5) / 1e3:.7f}", "stop": f"{(at_ns - 0.5) / 1e3:.7f}",
              "step_at": f"{(at_ns + (STEP_CYCLE - 1) * REF_PERIOD * 1e9 - 0.5) / 1e3:.7f}",
              "step_ps": f"{PHASE_STEP * 1e12:.4f}",
              "end": f"{at_ns / 1e3 + 0.01 * (len(transistor) + 2):.7f}"}
    print(f"model step: starts at band {band}, code {code64 / 64:.4f}, where the fitted table gives "
          f"{table_hz / 1e6:.3f} MHz and the preset fit {fitted_hz / 1e6:.3f} MHz, so the DCO runs {hold:+.4f}% "
          f"off its table from the start on; first error {transistor[0] * 1e12:.2f} ps as in the transistor run, "
          f"reference {PHASE_STEP * 1e12:.0f} ps late from compare {STEP_CYCLE} on",
          flush=True)

    base, _ = model_bench.run_case(MODEL_CASE, params, folder, values | {"percent": f"{hold:.6f}"},
                                   tag="phase_step_base")
    rows = step_rows(base, at_ns, len(transistor))
    before = rows.start - 1
    for name, wanted in (("locked", 1), ("gear", 0), ("state", MODEL_LOCKED_STATE)):
        if base[name][before] != wanted:
            raise RuntimeError(f"the model's loop is not locked in the acquisition gear before the start "
                               f"({name} {base[name][before]:g})")
    start_error = base["phase_error_ps"][rows.start] * 1e-12
    step = step_percent(transistor[0], start_error)
    for attempt in ("phase_step_first", "phase_step"):
        stepped, _ = model_bench.run_case(MODEL_CASE, params, folder, values | {"percent": f"{hold + step:.6f}"},
                                          tag=attempt)
        errors = stepped["phase_error_ps"][step_rows(stepped, at_ns, len(transistor))] * 1e-12
        moved = errors[0] - start_error
        if attempt == "phase_step_first" and abs(moved) > 0.1e-12:
            step *= (transistor[0] - start_error) / moved
    print("model step: cycle, transistor run, model (ps)")
    for index, (ours, theirs) in enumerate(zip(transistor, errors)):
        print(f"  {index:3d}  {ours * 1e12:8.2f}  {theirs * 1e12:8.2f}")
    return errors


def run(header, netlist, folder, params, curve, keeper):
    """The loop's figures at this corner, from the fit's parameter file and DCO table (ring MHz at
    (band, code)) and the keeper code of the logic's calibration."""
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing: run make logic")
    folder = Path(folder)
    before = ngspice.cpu_seconds()
    print(f"loop: keeper code {keeper} in every loop deck, from the logic's calibration around the model "
          f"fitted at this corner (benches/model.py)", flush=True)

    band, code, slope, offset, cpu_preset = preset(header, netlist, folder, curve, keeper)
    print(f"loop: the filter's gains follow the table's slope at the preset, {table_gain(slope)} in 2^-24 "
          f"({1e6 * slope / TARGET_HZ:.0f} ppm a code), in both decks", flush=True)

    (settling_errors, cpu_settling), (data, release_edge, cpu_transistor, stop) = in_parallel(
        lambda: settling_run(header, netlist, folder, band, code, slope, offset, keeper),
        lambda: transistor_run(header, netlist, folder, band, code, keeper, table_gain(slope)))
    entries = model_measure.read_parameters(params)
    zero = model_bench.detector_offset(entries, keeper)
    figures = transistor_figures(data, release_edge, cpu_transistor, stop, zero)
    print(f"sign: {figures['judged']} in-lock cycles judged on the filter's move against the phase error, "
          f"errors between 0 and the detector's zero at keeper code {keeper} ({zero * 1e12:+.2f} ps, fit) "
          f"carry no sign; {figures['slips']} cycles whose written code does not follow the word", flush=True)

    print("run: start_error_ps and lock_cycles from the settling run (DCO fitted at this corner, exact "
          "divide by N, detector on transistors, logic in d_cosim)")
    print("run: count_errors, sign_errors, period_jitter_pp_ps (in-lock cycles only) and power_mw from the "
          f"transistor run ({figures['cycles']} reference cycles, every analog block on transistors)")
    for name, values in (("settling", settling_errors), ("transistor", figures["errors"])):
        np.savetxt(folder / f"{name}_errors.csv", values * 1e12, fmt="%.3f",
                   header=f"{name} run: phase error (ps) each reference cycle")
    ngspice.figure("keeper_code", keeper)
    ngspice.figure("start_error_ps", abs(settling_errors[0]) * 1e12)
    ngspice.figure("lock_cycles", wave.lock_cycles(settling_errors, LOCK_WINDOW))
    ngspice.figure("transistor_start_error_ps", abs(figures["errors"][0]) * 1e12)
    ngspice.figure("transistor_lock_cycles", wave.lock_cycles(figures["errors"], LOCK_WINDOW))
    ngspice.figure("count_errors", figures["count"])
    ngspice.figure("sign_errors", figures["signs"])
    ngspice.figure("period_jitter_pp_ps", figures["jitter"] * 1e12)
    ngspice.figure("power_mw", figures["power"] * 1e3)
    ngspice.figure("cpu_s_per_cycle", figures["cpu_per_cycle"])

    # A model that fails leaves model_error_pct unprinted, so that row fails and the others stand.
    cpu_ngspice = cpu_preset + cpu_settling + cpu_transistor
    try:
        noiseless = noiseless_parameters(params, folder / "model_params_step.txt")
        compared = leading_finite(figures["errors"])
        model_errors = model_step(folder, noiseless, curve, keeper, band, code, offset + slope * code, compared)
        if len(compared) <= STEP_CYCLE + 1:
            raise RuntimeError(f"the transistor run has {len(compared)} compared cycles, none past the phase step")
        print(f"loop: the transistor run's error moves by {(compared[STEP_CYCLE] - compared[STEP_CYCLE - 1]) * 1e12:+.2f} "
              f"ps at compare {STEP_CYCLE}, where the reference comes {PHASE_STEP * 1e12:.0f} ps late", flush=True)
        ngspice.figure("model_error_pct", step_difference_pct(compared, model_errors, PHASE_STEP))
    except (RuntimeError, ValueError) as error:
        print(f"loop: model agreement: {error}", flush=True)
        print(f"loop: model agreement: {error}", file=sys.stderr)
    spent = ngspice.cpu_seconds() - before
    print(f"cpu: preset fit {cpu_preset:.0f} s, settling run {cpu_settling:.0f} s, transistor run "
          f"{cpu_transistor:.0f} s ({figures['cpu_per_cycle']:.1f} s a reference cycle at {STEPS_PER_DCO_CYCLE} "
          f"points a DCO cycle), the rest (model build and runs, ngspice start-up) {spent - cpu_ngspice:.0f} s; "
          f"loop {spent / 60:.1f} core-minutes after the fit", flush=True)
    ngspice.figure("loop_cpu_minutes", spent / 60)
