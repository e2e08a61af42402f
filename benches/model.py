"""Model bench: block fits at the corner on transistors, then the closed-loop model's cases."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import jitter as jitter_bench
from benches import pd_gain
from measure import jitter, model, ngspice, wave
from measure.ngspice import deck

ROOT = Path.cwd()
WORKERS = 2                 # ngspice processes at once, one thread each
CRITICAL_FIT_WORKERS = 4    # benches loop and pd set CI's length: both detector codes beside the two DCO walks
PD_STEP_WORKERS = 4         # bench pd at fast ends CI on an otherwise idle machine
REFERENCE_MHZ = 100.0
REFERENCE_FLOOR_DBC = -150  # the reference input's white phase noise floor
BANDS = range(8)
MID_CODE = 256
# DCO walk: one reference cycle a setting, read from 8 ns after its capture (5 ns where only the
# band changed), as the code path settles within about 3 ns
DCO_PERIOD = 10e-9
DCO_FIRST = 0.5e-9
DCO_STEP = 6.25e-12         # the transistor run's step, so that the table and that run share the solver's error
DCO_READ = {"code": 8e-9, "band": 5e-9}
DCO_CROSSINGS = 3
DCO_TUNING = 0.26           # a band's span over its 511 codes, by design; only places the lock walk's codes
DCO_NEAR_MID = 48           # a lock walk code this close to mid code moves out to MID_CODE +- DCO_AWAY
DCO_AWAY = 80
DCO_STEP_MIN = 0.01         # a code step this large (relative) or more times the code path
NOISE_KICKS = 12            # 12 read within 1.5% of the jitter bench's 24 at slow; 6 read the white term up to twice too high in power
NOISE_PARTS = 2             # kick runs side by side on the fit's workers
NOISE_MODULI = (8, 16)      # the DCO's jitter is fitted at both ends of the lock range, a power law between
DIVIDER_MODULI = (8, 16)
DIVIDER_STOP = 22e-9
DIVIDER_SETTLE = 12e-9
DIVIDER_POINTS = 50
KEEPER_CODES = (8, 11)      # calibration picks 8, 11 and 7 at typical, slow and fast
PD_PERIOD = 4e-9            # as bench pd_gain: at 2.5 ns the detector is not reset between compares
PD_FIRST = 1e-9
PD_MARK_STEP = 8e-12        # breakpoints around each input edge, out past the detector's input buffer
PD_MARK_SPAN = (-16e-12, 88e-12)
PD_COARSE = (-40e-12, 4e-12)
PD_REACH = 120e-12          # a flip not found by here fails the fit
PD_ROUNDS = 2               # bisection rounds after the coarse sweep, 4 ps to 1 ps
PD_FINE = 0.25e-12          # bench pd: step around each 1 ps threshold
PD_FINE_REACH = 0.75e-12
PD_OUTPUTS = [f"up{k}" for k in range(4)] + [f"dn{k}" for k in range(4)]
PD_FLIPS = ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"]
PD_WIDE_REACH = 2e-12       # bench pd: a fine run that misses its threshold is run again this far out

MODEL = ROOT / "build" / "model" / "rufous_model"
CASES = ROOT / "model" / "cases"
REF_PERIOD_NS = 10.0
SETTLE_WINDOW_PS = 20.0
SETTLE_TAIL = 64            # cycles at the end of a run that set the final phase error
RETARGET_FROM, RETARGET_TO = 10, 12
ENTRY_ERRORS = (4, 13)
NOISE_START_US = 320.0     # 20 us after CTRL holds the gear
NOISE_SEEDS = (1, 2, 3)
NOISE_SEGMENT = 128        # cycles, 0.78 MHz bins
FIT_TOP_MHZ = 20.0         # every bin up to here enters the bandwidth fit
COLD_SEEDS = (1, 2, 3, 4, 5)
S_LOCKED = 11              # rufous_sequencer's state number in lock


def wrapped(body):
    return re.sub(r"(.{1,90})(\s|$)", r"\1\n+ ", body).rstrip("+ \n")


# decks

def level_source(name, node, levels, changes):
    """A level that holds levels[k] from changes[k] on, stepping in 1 ps."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(changes[1:], levels, levels[1:]):
        if before != after:
            points += [f"{time:.6e} {before}", f"{time + 1e-12:.6e} {after}"]
    return f"{name} {node} 0 pwl({wrapped(' '.join(points))})"


# DCO

def dco_walk(header, netlist, folder, settings, name):
    """One transient that walks the settings (band, code), one reference cycle each.

    The first setting also gets the cycle before its own, for the start-up of the ring and its
    bias. Returns each setting's MHz, read from its capture plus DCO_READ to the next capture,
    and the time constant of every code step within a band of DCO_STEP_MIN or more.
    """
    slots = [settings[0]] + list(settings)
    captures = DCO_FIRST + DCO_PERIOD * np.arange(len(slots) + 1)
    changes = [0.0] + list(captures[1:-1] - DCO_PERIOD / 2)
    text = deck("model_dco", header, netlist,
                params={"period": f"{DCO_PERIOD:.4g}", "first": f"{DCO_FIRST:.4g}", "tstep": f"{DCO_STEP:.4g}",
                        "stop": f"{captures[-1]:.6g}"},
                sources={"vband": level_source("vband", "band", [band for band, _ in slots], changes),
                         "vcode": level_source("vcode", "code", [code for _, code in slots], changes)},
                control=["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
                         f"wrdata {name}.txt v(outp)-v(outn)"])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    rises = wave.crossings(data[:, 0], data[:, 1], 0.0, "rise")
    falls = wave.crossings(data[:, 0], data[:, 1], 0.0, "fall")
    frequencies, steps = {}, []
    for index, setting in enumerate(slots[1:], 1):
        before = slots[index - 1]
        read = DCO_READ["band"] if setting[1] == before[1] else DCO_READ["code"]
        start, end = captures[index] + read, captures[index + 1] - 0.1e-9
        try:
            frequencies[setting] = 1e-6 * model.slot_frequency(rises, falls, start, end, DCO_CROSSINGS)
        except ValueError as error:
            raise RuntimeError(f"{name}: band {setting[0]} code {setting[1]}: {error}") from None
        if index > 1 and setting[0] == before[0] and setting[1] != before[1]:
            low, high = frequencies[before], frequencies[setting]
            if abs(high - low) >= DCO_STEP_MIN * high:
                last = model.window_crossings(rises, falls, start, end)[-1]
                tau = model.step_time_constant(rises, falls, captures[index], last, 1e6 * low, 1e6 * high)
                steps.append((before, setting, tau))
    return frequencies, steps


def split_walk(settings):
    """Two walks of about equal length for the two workers, split between bands."""
    bands = list(dict.fromkeys(band for band, _ in settings))
    best = min(range(len(bands) + 1),
               key=lambda cut: abs(2 * sum(1 for band, _ in settings if band in bands[:cut]) - len(settings)))
    first = [setting for setting in settings if setting[0] in bands[:best]]
    second = [setting for setting in settings if setting[0] in bands[best:]]
    return [part for part in (first, second) if part]


def walks(header, netlist, folder, pool, settings, name):
    jobs = [pool.submit(dco_walk, header, netlist, folder / f"{name}{index}", part, f"{name}{index}")
            for index, part in enumerate(split_walk(settings))]
    curve, steps = {}, []
    for job in jobs:
        frequencies, found = job.result()
        curve |= frequencies
        steps += found
    return curve, steps


def lock_bands(mid, moduli=range(8, 17)):
    """For each N, the band whose mid-code frequency is nearest 2N times the reference, as band search picks it."""
    return {n: min(BANDS, key=lambda band: abs(mid[band] - 2 * n * REFERENCE_MHZ)) for n in moduli}


def lock_walk_codes(mid, moduli=range(8, 17)):
    """A code near each N's lock point, placed from its band's mid-code frequency and the design's tuning.

    A code close to mid code moves out to MID_CODE +- DCO_AWAY, so that every band gets a slope.
    """
    codes = {}
    for n, band in lock_bands(mid, moduli).items():
        relative = (2 * n * REFERENCE_MHZ - mid[band]) / mid[band]
        code = MID_CODE + relative / DCO_TUNING * 511
        if abs(code - MID_CODE) < DCO_NEAR_MID:
            code = MID_CODE + (DCO_AWAY if code >= MID_CODE else -DCO_AWAY)
        codes.setdefault(band, set()).add(int(np.clip(round(code), 8, 503)))
    return codes


def band_ends(curve, mid):
    """Codes 0 and 511 of every band: the line through a fitted band's outermost points, or for a
    band fitted at mid code alone, the relative ends of the nearest fitted band."""
    ends, fitted = {}, {}
    for band in BANDS:
        codes = sorted(code for b, code in curve if b == band)
        if len(codes) < 2:
            continue
        values = [curve[(band, code)] for code in codes]
        ends[(band, 0)] = model.interpolate_linear(codes[:2], values[:2], 0)
        ends[(band, 511)] = model.interpolate_linear(codes[-2:], values[-2:], 511)
        fitted[band] = (ends[(band, 0)] / curve[(band, MID_CODE)], ends[(band, 511)] / curve[(band, MID_CODE)])
    if not fitted:
        raise RuntimeError("no band was fitted at more than its mid code")
    for band in BANDS:
        if band not in fitted:
            nearest = min(fitted, key=lambda other: abs(other - band))
            ends[(band, 0)] = mid[band] * fitted[nearest][0]
            ends[(band, 511)] = mid[band] * fitted[nearest][1]
    return ends


def fit_dco(header, netlist, folder, pool, then=lambda mid, codes: None, moduli=range(8, 17)):
    """Every band at mid code, then a code near the lock point of each N in moduli; each walk on two workers.

    then(mid, codes) is called once the lock walk's codes are known, before its walks are queued.
    Returns the table with its ends, the measured settings, the code step's time constant and
    what then returned.
    """
    mid_curve, _ = walks(header, netlist, folder / "dco_mid", pool, [(band, MID_CODE) for band in BANDS], "dco_mid")
    mid = {band: mid_curve[(band, MID_CODE)] for band in BANDS}
    print("fit: DCO at mid code: " + ", ".join(f"band {band} {mid[band]:.1f}" for band in BANDS) + " MHz", flush=True)
    if np.any(np.diff([mid[band] for band in BANDS]) <= 0):
        raise RuntimeError("the DCO's mid-code frequency does not rise with the band")
    codes = lock_walk_codes(mid, moduli)
    queued = then(mid, codes)
    # each band's walk starts at its mid code, so that the first step in it is a code step
    settings = []
    for band in sorted(codes):
        settings += [(band, MID_CODE)] + [(band, code) for code in sorted(codes[band])]
    lock_curve, steps = walks(header, netlist, folder / "dco_lock", pool, settings, "dco_lock")
    # a fitted band keeps the lock walk's mid code, read after a code step like its other codes
    measured = mid_curve | lock_curve
    for band in codes:
        print(f"fit: DCO band {band} mid code: {mid[band]:.1f} MHz after a band change, "
              f"{lock_curve[(band, MID_CODE)]:.1f} MHz after a code step", flush=True)
    if not steps:
        raise RuntimeError(f"the lock walk holds no code step of {100 * DCO_STEP_MIN:g}% or more to time")
    for before, after, tau in steps:
        print(f"fit: DCO code step band {before[0]} code {before[1]} to {after[1]}: time constant "
              f"{tau * 1e9:.3f} ns", flush=True)
    tau = float(np.median([value for _, _, value in steps]))
    curve = measured | band_ends(measured, mid)
    for band in BANDS:
        band_codes = sorted(code for b, code in curve if b == band)
        values = [curve[(band, code)] for code in band_codes]
        print(f"fit: DCO band {band}: " + ", ".join(
            f"{code} {value:.1f}{'' if (band, code) in measured else ' (end)'}" for code, value in zip(band_codes, values))
              + " MHz", flush=True)
        if np.any(np.diff(values) <= 0):
            raise RuntimeError(f"the DCO does not speed up with code in band {band}")
    return curve, measured, tau, queued


def bandwidth_point(curve):
    """The N whose lock point has the largest DCO step a code, with its band, code and step."""
    points = {}
    for n in range(8, 17):
        band, code, step = lock_point(curve, n)
        if code is not None:
            points[n] = (band, code, step)
    if not points:
        raise RuntimeError("no N has a lock code in the fitted table")
    n = max(points, key=lambda key: points[key][2])
    return (n, *points[n])


def dco_noise(header, netlist, folder, band, code, ring_mhz, executor=None):
    """White period jitter of the DCO a ring period at a held code, from the jitter bench's decks.

    The ISF comes from the jitter bench's charge kicks and the device noise from its .noise at
    bias points of the cycle, combined as that bench combines them. Flicker is left out, because
    the model's DCO carries white period jitter only. Given an executor, every ngspice run goes
    through it.
    """
    phases, shifts, period, _, _, _, cycle_input = jitter_bench.isf_run(
        header, netlist, folder, band, code, 1e-6 / ring_mhz, kicks=NOISE_KICKS, parts=NOISE_PARTS,
        executor=executor)
    h = jitter.sensitivity(phases, shifts, jitter_bench.KICK_CHARGE, period)
    peak = float(np.max(np.abs(cycle_input)))
    if executor is None:
        held, _ = jitter_bench.noise_run(header, netlist, folder, band, code, peak)
    else:
        held, _ = executor.submit(jitter_bench.noise_run, header, netlist, folder, band, code, peak).result()
    offsets = jitter_bench.estimate_grid()
    shared_white, _ = jitter_bench.held_spectra(folder, "shared", 1 / period, offsets)
    local_white, _ = jitter_bench.held_spectra(folder, "local", 1 / period, offsets)
    points = np.array(list(held.values()))
    white_terms = jitter_bench.white_term(phases, h, cycle_input, points, shared_white, local_white)
    return model.period_jitter(white_terms, 1 / period), 1e-6 / period


def noise_points(curve):
    """Where the DCO's jitter is fitted: N to (band, code, ring MHz) at the lock points of NOISE_MODULI,
    or, where one of them has no lock code, at the bandwidth case's as well."""
    points = {}
    for n in NOISE_MODULI:
        band, code, _ = lock_point(curve, n)
        if code is not None:
            points[n] = (band, int(round(code)), curve_mhz(curve, band, code))
    if len(points) < 2:
        n, band, code, _ = bandwidth_point(curve)
        points[n] = (band, int(round(code)), curve_mhz(curve, band, code))
    return points


def jitter_scaling(found, base):
    """The model's jitter entries from the white period jitter at one or two lock points.

    found maps N to (jitter in ps a period, ring MHz). The jitter is given at base's ring, and with a
    second point it scales as the ring frequency to the power -exponent through both; with one point
    it is flat.
    """
    if base not in found:
        raise RuntimeError(f"no DCO jitter at N = {base}")
    jitter_ps, ring_mhz = found[base]
    exponent = 0.0
    others = [key for key in found if key != base]
    if len(others) > 1:
        raise RuntimeError("the DCO jitter is fitted at two lock points at most")
    if others:
        other_ps, other_mhz = found[others[0]]
        if not (jitter_ps > 0 and other_ps > 0 and ring_mhz > 0 and other_mhz > 0 and other_mhz != ring_mhz):
            raise RuntimeError(f"cannot scale the DCO jitter between {jitter_ps} ps at {ring_mhz} MHz and "
                               f"{other_ps} ps at {other_mhz} MHz")
        exponent = float(np.log(other_ps / jitter_ps) / np.log(ring_mhz / other_mhz))
        print(f"fit: DCO white period jitter scales as the ring frequency to the power {-exponent:.3f} between "
              f"N = {base} and N = {others[0]}", flush=True)
    return [("dco_jitter_ps", 0, 0, jitter_ps), ("dco_jitter_mhz", 0, 0, ring_mhz),
            ("dco_jitter_exponent", 0, 0, exponent)]


def curve_mhz(curve, band, code):
    codes = sorted(c for b, c in curve if b == band)
    return float(np.interp(code, codes, [curve[(band, c)] for c in codes]))


# divider

def divider_run(header, netlist, folder, modulus):
    name = f"divider_n{modulus}"
    text = deck("model_divider", header, netlist,
                params={"n": modulus, "points": DIVIDER_POINTS, "stop": f"{DIVIDER_STOP:.4g}"},
                control=["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
                         f"wrdata {name}.txt v(out_p)-v(out_n) v(xdut.q1) v(fb)"])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data[:, 0]
    return model.divider_delay(wave.crossings(t, data[:, 1], 0.0, "rise"),
                               wave.crossings(t, data[:, 3], vdd / 2, "rise"),
                               wave.crossings(t, data[:, 5], vdd / 2, "rise"), DIVIDER_SETTLE)


# detector

def shift_source(inputs):
    """vshift: each compare's input in ps, how far ref's edge comes ahead of fb's grid.

    The value changes in the middle of ref's low phase before the edge, where the tanh source sits
    flat at 0 V, so a change never bends an edge.
    """
    points = [f"0 {1e12 * inputs[0]:.4f}"]
    for index, (before, after) in enumerate(zip(inputs, inputs[1:])):
        change = PD_FIRST + (index + 0.75) * PD_PERIOD
        points += [f"{change:.6e} {1e12 * before:.4f}", f"{change + 1e-12:.6e} {1e12 * after:.4f}"]
    return f"vshift shift 0 pwl({wrapped(' '.join(points))})"


def mark_source(centres):
    """vmark: a flat source whose corners are breakpoints, every PD_MARK_STEP over the union of
    PD_MARK_SPAN around each centre."""
    spans = sorted((centre + PD_MARK_SPAN[0], centre + PD_MARK_SPAN[1]) for centre in centres)
    if not spans or spans[0][0] <= 0:
        raise ValueError("breakpoints must fall after the start of the run")
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    times = []
    for low, high in merged:
        count = int(np.ceil((high - low) / PD_MARK_STEP - 1e-9))
        times += list(low + (high - low) * np.arange(count + 1) / count)
    return f"vmark mark 0 pwl({wrapped('0 0 ' + ' '.join(f'{time:.6e} 0' for time in times))})"


def detector_run(header, netlist, folder, keeper, inputs, name=None, leads=(0.0, 0.0)):
    """The eight outputs at one keeper code for a list of source inputs (ref ahead of fb), one compare each.

    leads are where ref and fb crossed vdd/2 against their sources in an earlier run (ref's after
    its source's edge, fb's after the compare's start), which places the breakpoints. The run starts
    with one more compare at the first input, which is dropped, because the detector's state before
    it is the operating point's, not that of a neighbouring compare. Returns the states, a row an
    output in PD_OUTPUTS order; the inputs at the vdd/2 crossings of ref and fb (fb after ref); the
    same at the detector's buffered inputs; and this run's leads.
    """
    inputs = [float(value) for value in inputs]
    if not inputs or any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ValueError("a detector run needs one or more rising inputs")
    name = name or f"pd_k{keeper}"
    driven = np.array([inputs[0]] + inputs)
    starts = PD_FIRST + PD_PERIOD * np.arange(len(driven))
    ref_lead, fb_lead = leads
    text = deck("model_pd", header, netlist,
                params={"keeper": keeper, "period": f"{PD_PERIOD:.4g}", "first": f"{PD_FIRST:.4g}",
                        "compares": len(driven)},
                sources={"vshift": shift_source(driven),
                         "vmark": mark_source(np.concatenate([starts - driven + ref_lead, starts + fb_lead]))},
                control=["set num_threads=1", "tran 2p $&stop 0 20p",
                         f"wrdata {name}.txt v(ref) v(fb) v(xdut.refb) v(xdut.fbb) "
                         + " ".join(f"v({output}_in)" for output in PD_OUTPUTS)])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    if data.shape[1] != 2 * (4 + len(PD_OUTPUTS)):
        raise ValueError(f"{name}.txt: expected {2 * (4 + len(PD_OUTPUTS))} columns, found {data.shape[1]}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data[:, 0]
    crossed, ref_edges, fb_edges = model.compare_edges(t, data[:, 1], data[:, 3], vdd / 2, starts, PD_PERIOD / 4)
    buffered = model.compare_edges(t, data[:, 5], data[:, 7], vdd / 2, starts, PD_PERIOD / 4)[0]
    # each output read just before the next compare
    samples = starts[1:] + 0.9 * PD_PERIOD
    if samples[-1] > t[-1]:
        raise ValueError(f"{name}: the run ends before its last compare is read")
    states = np.array([(np.interp(samples, t, data[:, 2 * column + 9]) > vdd / 2).astype(int)
                       for column in range(len(PD_OUTPUTS))])
    measured = (float(np.mean((ref_edges - (starts - driven))[1:])), float(np.mean((fb_edges - starts)[1:])))
    return states, crossed[1:], buffered[1:], measured


def fit_keeper(header, netlist, folder, keeper):
    """Offset and thresholds at one keeper code: a 4 ps sweep, then bisection of every flip.

    Every input is taken at the vdd/2 crossings of ref and fb, as the loop bench takes its phase
    error. A short aiming run first finds where the crossings lie against the sources, and each run
    sets its sources and breakpoints from the run before. A flip beyond the sweep is looked for in
    a further sweep on its side, out to PD_REACH. Each bisection round probes the middle of every
    bracket in one run, in rising order.
    """
    leads = [(0.0, 0.0)]
    skews = []

    def compares(targets, tag):
        ref_lead, fb_lead = leads[-1]
        states, crossed, buffered, found = detector_run(header, netlist, folder, keeper,
                                                        np.asarray(targets) - (fb_lead - ref_lead),
                                                        f"pd_k{keeper}_{tag}", leads[-1])
        leads.append(found)
        if tag != "aim":
            skews.extend(buffered - crossed)
        return states, crossed

    compares([0.0], "aim")
    start, step = PD_COARSE
    states, inputs = compares(start + step * np.arange(int(round(-2 * start / step)) + 1), "sweep")
    brackets = {}
    for name in PD_FLIPS:
        rising = name.startswith("up")
        brackets[name] = model.flip_bracket(inputs, states[PD_OUTPUTS.index(name)], rising)
    missing = [name for name, bracket in brackets.items() if bracket is None]
    reach = inputs[-1]
    while missing:
        if reach >= PD_REACH:
            raise RuntimeError(f"keeper code {keeper}: {', '.join(missing)} never flip within {PD_REACH * 1e12:.0f} ps")
        print(f"fit: keeper {keeper}: {', '.join(missing)} beyond {reach * 1e12:.0f} ps, swept further", flush=True)
        further = reach + step * np.arange(1, int(round(reach / step)) + 1)
        sides = {"up": further, "dn": -further[::-1]}
        for side, extra in sides.items():
            names = [name for name in missing if name.startswith(side)]
            if not names:
                continue
            # the nearest input of the first sweep leads in, so the extra sweep joins on
            joined = np.concatenate([[inputs[-1]], extra]) if side == "up" else np.concatenate([extra, [inputs[0]]])
            extra_states, crossed = compares(joined, f"{side}_{int(round(reach * 1e12))}")
            for name in names:
                brackets[name] = model.flip_bracket(crossed, extra_states[PD_OUTPUTS.index(name)], side == "up")
        missing = [name for name, bracket in brackets.items() if bracket is None]
        reach = further[-1]
    for round_index in range(PD_ROUNDS):
        probes = {name: round(0.5 * sum(bracket), 15) for name, bracket in brackets.items()}
        targets = sorted(set(probes.values()))
        states, crossed = compares(targets, f"round{round_index + 1}")
        for name, probe in probes.items():
            index = targets.index(probe)
            state = int(states[PD_OUTPUTS.index(name)][index])
            brackets[name] = model.narrow_bracket(brackets[name], crossed[index], state, name.startswith("up"))
    flips = {name: 0.5 * sum(bracket) for name, bracket in brackets.items()}
    # Bench pd centres its fine runs on the pd_gain deck from these. Its two inputs have equal
    # drivers and equal edges, so its input time is where the buffered inputs here put each flip.
    skew = float(np.mean(skews))
    (folder / "flips.txt").write_text("".join(f"{name} {value + skew:.6e}\n" for name, value in flips.items()))
    print(f"fit: keeper {keeper}: fb's input buffer {skew * 1e12:+.2f} ps against ref's "
          f"({np.min(skews) * 1e12:+.2f} to {np.max(skews) * 1e12:+.2f} ps over {len(skews)} compares); "
          f"ref and fb cross vdd/2 {leads[-1][0] * 1e12:+.1f} and {leads[-1][1] * 1e12:+.1f} ps from their sources",
          flush=True)
    return model.keeper_thresholds(flips)


def read_flips(path):
    """The flips that fit_keeper wrote, by output name."""
    flips = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in PD_FLIPS:
            raise ValueError(f"{path}: not a flip line: {line!r}")
        flips[words[0]] = float(words[1])
    if sorted(flips) != sorted(PD_FLIPS):
        raise ValueError(f"{path}: flips of {', '.join(sorted(set(PD_FLIPS) - set(flips)))} missing")
    return flips


def fit_detector(header, netlist, folder, pool):
    """Offset and thresholds at KEEPER_CODES on transistors, the other codes from them.

    Thresholds are log-linear in the code through the fitted codes and extend their line beyond.
    """
    jobs = {keeper: pool.submit(fit_keeper, header, netlist, folder / f"pd_k{keeper}", keeper)
            for keeper in KEEPER_CODES}
    offsets, table = {}, {}
    for keeper in KEEPER_CODES:
        offsets[keeper], table[keeper] = jobs[keeper].result()
        print(f"fit: keeper {keeper}: offset {offsets[keeper] * 1e12:+.2f} ps, thresholds "
              + " ".join(f"{value * 1e12:.2f}" for value in table[keeper]) + " ps", flush=True)
    fitted = {}
    for keeper in range(16):
        for index, level in enumerate(model.LEVELS):
            fitted[(keeper, level)] = model.interpolate_log(
                KEEPER_CODES, [table[code][index] for code in KEEPER_CODES], keeper)
    return offsets, fitted


# parameter file

def fit(header, netlist, folder, noise=True, moduli=range(8, 17), workers=WORKERS):
    """The model's parameter file at this corner, fitted in folder, and the DCO's table.

    With noise False the DCO's jitter is not fitted and the file carries none. The lock walk
    measures the lock points of the N in moduli; the other bands keep their mid code and the
    shape of the nearest fitted band.
    """
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    points = {}

    def queue_noise(mid, codes):
        if not noise:
            return None
        provisional = {(band, MID_CODE): value for band, value in mid.items()}
        for band in BANDS:
            provisional[(band, 0)] = mid[band] * (1 - DCO_TUNING / 2)
            provisional[(band, 511)] = mid[band] * (1 + DCO_TUNING / 2)
        points.update(noise_points(provisional))
        return {key: noise_chain.submit(dco_noise, header, netlist, folder / f"noise_n{key}", band, code, ring,
                                        pool)
                for key, (band, code, ring) in points.items()}

    # Only the pool's workers run ngspice; the DCO's chain of walks and the noise runs' chains wait in
    # threads of their own, so that no worker sits blocked on another job.
    with ThreadPoolExecutor(workers) as pool, ThreadPoolExecutor(1) as chain, ThreadPoolExecutor(2) as noise_chain:
        dco_job = chain.submit(fit_dco, header, netlist, folder, pool, queue_noise, moduli)
        divider_jobs = {modulus: pool.submit(divider_run, header, netlist, folder / f"divider_n{modulus}", modulus)
                        for modulus in DIVIDER_MODULI}
        offsets, thresholds = fit_detector(header, netlist, folder, pool)
        curve, measured, tau, noise_jobs = dco_job.result()
        delays = {modulus: job.result() for modulus, job in divider_jobs.items()}
        jitter_entries = [("dco_jitter_ps", 0, 0, 0.0)]
        if noise_jobs is not None:
            found = {}
            for key, job in noise_jobs.items():
                jitter_s, ring_mhz = job.result()
                found[key] = (jitter_s * 1e12, ring_mhz)
                band, code, _ = points[key]
                print(f"fit: DCO white period jitter {jitter_s * 1e12:.3f} ps rms a period at the lock point of "
                      f"N = {key} placed from the mid-code walk (band {band}, code {code}, ring {ring_mhz:.1f} MHz "
                      f"in the kick run), from .noise and the ISF of {NOISE_KICKS} kicks", flush=True)
            jitter_entries = jitter_scaling(found, min(found))
    for modulus, delay in delays.items():
        print(f"fit: divider N = {modulus}: {delay * 1e12:.1f} ps from the output clock edge to fb", flush=True)
    delays = {n: model.interpolate_linear(list(delays), list(delays.values()), n) for n in range(8, 17)}
    reference_ps = 1e12 * jitter.reference_edge_jitter(REFERENCE_FLOOR_DBC, REFERENCE_MHZ * 1e6)
    print(f"fit: DCO code step time constant {tau * 1e9:.3f} ns (median of the lock walk's steps); reference "
          f"edge jitter {reference_ps:.3f} ps rms from its {REFERENCE_FLOOR_DBC} dBc/Hz floor up to "
          f"{REFERENCE_MHZ / 2:g} MHz", flush=True)

    entries = [("dco_mhz", band, code, value) for (band, code), value in sorted(curve.items())]
    entries += [("dco_settle_ns", 0, 0, tau * 1e9)]
    entries += [("divider_delay_ps", n, 0, delays[n] * 1e12) for n in range(8, 17)]
    entries += [("pd_offset_ps", keeper, 0, offsets[keeper] * 1e12) for keeper in KEEPER_CODES]
    entries += [("pd_threshold_ps", keeper, level, value * 1e12) for (keeper, level), value in sorted(thresholds.items())]
    entries += [("ref_jitter_ps", 0, 0, reference_ps)] + jitter_entries
    measured_text = ", ".join(f"{band}:{code}" for band, code in sorted(measured))
    path = folder / "model_params.txt"
    model.write_parameters(path, [
        f"rufous-tick model parameters, fitted at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C) by bench model",
        f"dco_mhz: captured on the 100 MHz reference, read {DCO_READ['code'] * 1e9:g} ns after a code step; "
        f"measured at band:code {measured_text}; codes 0 and 511 extend each band's outer points, or the "
        f"nearest fitted band's shape where a band has its mid code only",
        "dco_settle_ns: time constant of a code step, the phase it loses against an instant step",
        f"divider_delay_ps: output clock edge to fb, simulated at N = {list(DIVIDER_MODULI)}, linear in N between",
        f"pd_offset_ps and pd_threshold_ps: simulated at keeper codes {list(KEEPER_CODES)} with ref and fb driven "
        "as in the loop, inputs at their vdd/2 crossings; thresholds log-linear in the code through them, offsets "
        "interpolated by the model and held beyond",
        f"ref_jitter_ps: white edge jitter of the reference's {REFERENCE_FLOOR_DBC} dBc/Hz floor; dco_jitter_ps: "
        + ("white period jitter a DCO period, from .noise and the ISF of the jitter bench's kicks, at the ring "
           "frequency dco_jitter_mhz, scaled as that frequency to the power -dco_jitter_exponent between the "
           "lock points where it was fitted" if noise else "not fitted in this bench, 0"),
    ], entries)
    print(f"fit: parameters in {path}", flush=True)
    return path, curve


def print_fit_cpu(folder):
    """ngspice CPU of the fit by part, and its sum."""
    folder = Path(folder)
    parts = {f"detector keeper {keeper}": folder / f"pd_k{keeper}" for keeper in KEEPER_CODES}
    parts |= {"DCO mid-code walk": folder / "dco_mid", "DCO lock walk": folder / "dco_lock",
              **{f"DCO noise at N = {path.name[7:]} (kicks and .noise)": path
                 for path in sorted(folder.glob("noise_n*"))}}
    parts |= {f"divider N = {modulus}": folder / f"divider_n{modulus}" for modulus in DIVIDER_MODULI}
    for label, path in parts.items():
        print(f"CPU: fit, {label}: {ngspice.cpu_under(path):.0f} s", flush=True)
    total = ngspice.cpu_under(folder)
    print(f"CPU: fit, all ngspice: {total:.0f} s ({total / 60:.1f} core-minutes)", flush=True)
    return total


def model_binary():
    """The closed-loop model, which make all builds before sign-off; a bench builds nothing shared."""
    if not MODEL.is_file():
        raise RuntimeError(f"no model binary {MODEL.relative_to(ROOT)}: run make all (or make model) first")
    return MODEL


# closed-loop model

def run_case(name, params, folder, values=None, tag=None, seed=1):
    """One scenario from model/cases, with its {placeholders} filled in; the trace and the printed values."""
    text = (CASES / f"{name}.case").read_text()
    for key, value in (values or {}).items():
        if "{" + key + "}" not in text:
            raise RuntimeError(f"model/cases/{name}.case has no {{{key}}}")
        text = text.replace("{" + key + "}", str(value))
    left = re.search(r"\{\w+\}", text)
    if left:
        raise RuntimeError(f"model/cases/{name}.case has a placeholder left: {left.group()}")
    tag = tag or name
    case = folder / f"{tag}.case"
    case.write_text(text)
    trace = folder / f"{tag}.csv"
    command = [str(model_binary()), f"+params={Path(params).resolve()}", f"+case={case}", f"+trace={trace}", f"+seed={seed}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"model case {tag} failed: " + (done.stdout + done.stderr).strip()[-300:])
    printed = {key: float(value) for key, value in re.findall(r"^value (\w+) = (\S+)", done.stdout, re.MULTILINE)}
    return model.read_trace(trace), printed


def command_time_us(name, command):
    """Time of the first line of a case that runs this command (with its first argument)."""
    for line in (CASES / f"{name}.case").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words[1:1 + len(command)] == list(command):
            return float(words[0])
    raise RuntimeError(f"model/cases/{name}.case has no {' '.join(command)}")


def lock_point(curve, n):
    """Band by the nearest mid-code frequency, code by interpolation, and the DCO's relative step a code."""
    target = 2 * n * REFERENCE_MHZ
    band = min(BANDS, key=lambda b: abs(curve[(b, 256)] - target))
    codes = sorted(code for b, code in curve if b == band)
    values = [curve[(band, code)] for code in codes]
    if not values[0] <= target <= values[-1]:
        return band, None, None
    code = float(np.interp(target, values, codes))
    segment = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    slope = (values[segment + 1] - values[segment]) / (codes[segment + 1] - codes[segment])
    return band, code, slope / target


def settle_us(trace, start_us):
    times = trace["time_ns"]
    return 1e-3 * model.settling_time(times, trace["phase_error_ps"], start_us * 1e3, SETTLE_WINDOW_PS, SETTLE_TAIL)


def lock_us(trace, start_us):
    return 1e-3 * model.lock_time(trace["time_ns"], trace["locked"], start_us * 1e3)


def code_at(trace, time_us):
    index = int(np.searchsorted(trace["time_ns"], time_us * 1e3))
    if index >= len(trace["time_ns"]):
        raise RuntimeError(f"the trace ends before {time_us} us")
    return trace["band"][index], trace["code"][index] + trace["code_fraction"][index]


def final_code(trace):
    return trace["band"][-1], float(np.mean(trace["code"][-SETTLE_TAIL:] + trace["code_fraction"][-SETTLE_TAIL:]))


def gear_gains(path=jitter_bench.RTL):
    """Proportional and integral loop gains a reference cycle of both gears, from the logic's parameters."""
    values = jitter_bench.rtl_parameters(path)
    gains = {}
    for gear, suffix in (("acquisition", "ACQ"), ("tracking", "TRK")):
        for name in (f"GAIN_P_{suffix}", f"GAIN_I_{suffix}"):
            if name not in values:
                raise RuntimeError(f"{path}: no parameter {name}")
        gains[gear] = (values[f"GAIN_P_{suffix}"] / 2 ** 16, values[f"GAIN_I_{suffix}"] / 2 ** 16)
    return gains


def delay_fraction(entries, n):
    """Share of a reference period by which a code's phase lands a cycle late: the code path's
    settling time constant and the divider's delay at N, as the model has them."""
    for key in (("dco_settle_ns", 0, 0), ("divider_delay_ps", n, 0)):
        if key not in entries:
            raise RuntimeError(f"the parameter file has no {key[0]} {key[1]} {key[2]}")
    return (entries[("dco_settle_ns", 0, 0)] + 1e-3 * entries[("divider_delay_ps", n, 0)]) / REF_PERIOD_NS


def stayed_locked(trace, start_us):
    """Whether a run holds locked and the sequencer's lock state in every cycle from start_us on."""
    keep = trace["time_ns"] >= start_us * 1e3
    if not np.any(keep):
        raise RuntimeError(f"the trace ends before {start_us} us")
    return bool(np.all(trace["locked"][keep] == 1) and np.all(trace["state"][keep] == S_LOCKED))


def bandwidth_mhz(traces, proportional, integral, fraction):
    """-3 dB frequency of the discrete loop fitted to fb's transfer from the reference's own jitter.

    traces maps a run's name to its trace. Each run that stayed in lock after NOISE_START_US gives the
    cross-spectrum of fb against the reference, and the mean over the runs is fitted with the loop of
    loop_transfer, the gear's gains and the delay fraction fixed and one detector-gain factor free,
    over every bin up to FIT_TOP_MHZ. Returns the fitted loop's -3 dB frequency and the factor.
    """
    transfers = []
    for name, trace in traces.items():
        if not stayed_locked(trace, NOISE_START_US):
            print(f"  {name}: left lock after {NOISE_START_US:g} us, not used", flush=True)
            continue
        keep = trace["time_ns"] >= NOISE_START_US * 1e3
        cycles = trace["cycle"][keep]
        # the trace is written at the falling edge, half a period after the rising edge compared
        reference = 1e3 * (trace["time_ns"][keep] - REF_PERIOD_NS / 2 - REF_PERIOD_NS * cycles)
        frequencies, transfer = model.transfer_noise(reference, reference + trace["phase_error_ps"][keep],
                                                     NOISE_SEGMENT)
        transfers.append(transfer)
    if not transfers:
        raise RuntimeError("every run left lock")
    transfer = np.mean(transfers, axis=0)
    gain, residual = model.fit_detector_gain(frequencies, transfer, proportional, integral, fraction,
                                             top=FIT_TOP_MHZ / REFERENCE_MHZ)
    fitted = model.loop_transfer(frequencies, proportional, integral, gain, fraction)
    for mhz in (0.5, 1, 2, 4, 6, 8, 10, 13, 16, 20, 25):
        index = int(np.argmin(np.abs(frequencies * REFERENCE_MHZ - mhz)))
        print(f"  {frequencies[index] * REFERENCE_MHZ:6.2f} MHz  |H| {abs(transfer[index]):.3f}  "
              f"{np.degrees(np.angle(transfer[index])):7.1f} deg, fitted {abs(fitted[index]):.3f}  "
              f"{np.degrees(np.angle(fitted[index])):7.1f} deg", flush=True)
    bandwidth = model.loop_bandwidth(proportional, integral, gain, fraction) * REFERENCE_MHZ
    print(f"  fit over {len(transfers)} runs and every bin up to {FIT_TOP_MHZ:g} MHz: g_p {proportional:.4f}, "
          f"g_i {integral:.5f}, delay {fraction:.3f} of a cycle, detector gain {gain:.3f}, rms misfit "
          f"{residual:.3f}", flush=True)
    return bandwidth, gain


def entered_code(trace, write_us):
    """Band and code of the first cycle after the write that has left the old lock point."""
    before = int(np.searchsorted(trace["time_ns"], write_us * 1e3)) - 1
    if before < 0:
        raise RuntimeError("the trace starts after the write")
    band, code = trace["band"][before], trace["code"][before]
    for index in range(before + 1, len(trace["code"])):
        if trace["band"][index] != band or abs(trace["code"][index] - code) > 8:
            return trace["band"][index], trace["code"][index] + trace["code_fraction"][index]
    raise RuntimeError("the loop never leaves the old lock point after the write")


def local_step(curve, band, code):
    """The fitted DCO's relative step a code at a point of a band."""
    codes = sorted(c for b, c in curve if b == band)
    segment = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    low, high = codes[segment], codes[segment + 1]
    frequency = np.interp(code, codes, [curve[(band, c)] for c in codes])
    return (curve[(band, high)] - curve[(band, low)]) / (high - low) / frequency


def run_model(params, curve, folder):
    """Every case of the model; a case that fails is reported and the others still run.

    The retarget and entry cases time the settling of the phase error to 20 ps, which the DCO's
    random jitter (about 8 ps rms of phase error in lock at typical) would cross at random long
    after the loop has settled, so they run on the same parameters with the DCO's jitter at 0.
    Cold start and the bandwidth run with it.
    """
    figures, failures = {}, []
    quiet = quiet_parameters(params)

    for n in range(8, 17):
        band, code, step = lock_point(curve, n)
        if code is None:
            failures.append(f"N = {n}: {2 * n * REFERENCE_MHZ:.0f} MHz lies outside band {band} of the fitted DCO, "
                            f"so N = {n} has no lock code")
            print(f"lock point N = {n}: none, {2 * n * REFERENCE_MHZ:.0f} MHz lies outside band {band}")
        else:
            print(f"lock point N = {n}: band {band}, code {code:.1f}, {step * 1e6:.0f} ppm a code, "
                  f"{step * REF_PERIOD_NS * 1e3:.2f} ps a reference cycle a code")

    def attempt(label, work):
        try:
            work()
        except (RuntimeError, ValueError) as error:
            failures.append(f"{label}: {error}")
            print(f"{label}: failed: {error}", flush=True)

    def cold_start():
        # five seeds of the DCO's and the reference's jitter; the figure is the slowest
        release = command_time_us("cold_start", ["release"])

        def one(seed):
            trace, printed = run_case("cold_start", params, folder, tag=f"cold_start_{seed}", seed=seed)
            try:
                return lock_us(trace, release), printed
            except ValueError as error:
                return error, printed

        with ThreadPoolExecutor(WORKERS) as pool:
            results = dict(zip(COLD_SEEDS, pool.map(one, COLD_SEEDS)))
        for seed, (result, printed) in results.items():
            text = f"{result:.2f} us" if isinstance(result, float) else f"failed: {result}"
            print(f"cold start, seed {seed}: locked {text} after release "
                  f"(harness first lock {printed.get('first_lock_us')} us)", flush=True)
        missed = [seed for seed, (result, _) in results.items() if not isinstance(result, float)]
        if missed:
            raise RuntimeError(f"seeds {', '.join(map(str, missed))} of {len(COLD_SEEDS)} end out of lock")
        worst = max(results, key=lambda seed: results[seed][0])
        figures["cold"] = results[worst][0]
        print(f"cold start: the slowest of {len(COLD_SEEDS)} seeds is seed {worst}, locked "
              f"{figures['cold']:.2f} us after release")

    plain = {}

    def retarget():
        trace, printed = run_case("retarget", quiet, folder)
        write = command_time_us("retarget", ["write", "1", str(RETARGET_TO)])
        figures["retarget"] = settle_us(trace, write)
        band_from, code_from = code_at(trace, write - 0.05)
        band_to, code_to = final_code(trace)
        plain.update(trace=trace, band=band_to, code=code_to)
        print(f"retarget: N = {RETARGET_FROM} locked at band {band_from:.0f} code {code_from:.2f}, N = {RETARGET_TO} "
              f"settles at band {band_to:.0f} code {code_to:.2f}; within {SETTLE_WINDOW_PS:g} ps of final "
              f"{figures['retarget']:.3f} us after the write, locked after {lock_us(trace, write):.3f} us "
              f"(harness settle_us {printed.get('settle_us')}, lock_us {printed.get('lock_us')})")

    def retarget_drift():
        drifts = {}
        for sign in (1, -1):
            tag = f"retarget_drift_{'up' if sign > 0 else 'down'}"
            trace, printed = run_case("retarget_drift", quiet, folder, {"percent": sign * 1.0}, tag=tag)
            write = command_time_us("retarget_drift", ["write", "1", str(RETARGET_TO)])
            drifts[sign] = settle_us(trace, write)
            band_from, code_from = code_at(trace, write - 0.05)
            band_to, code_to = final_code(trace)
            print(f"retarget after {sign:+d}% drift: from band {band_from:.0f} code {code_from:.2f} to band "
                  f"{band_to:.0f} code {code_to:.2f}, settled {drifts[sign]:.3f} us, locked after "
                  f"{lock_us(trace, write):.3f} us (harness settle_us {printed.get('settle_us')})")
        figures["drift"] = max(drifts.values())

    def entry_errors():
        # the table's own entry error, topped up by a drift of the new band alone at the write,
        # which the carried drift cannot see
        if not plain:
            raise RuntimeError("the plain retarget did not run")
        write = command_time_us("retarget", ["write", "1", str(RETARGET_TO)])
        own = entered_code(plain["trace"], write)[1] - plain["code"]
        step = local_step(curve, int(plain["band"]), plain["code"])
        output_period_ps = 1e6 / (RETARGET_TO * REFERENCE_MHZ)
        print(f"entry: the table's entry for N = {RETARGET_TO} lands {own:+.2f} codes from lock; the fitted DCO "
              f"steps {step * 1e6:.0f} ppm a code there")
        entry = {}
        for codes in ENTRY_ERRORS:
            for edge, name in ((-output_period_ps, "early"), (output_period_ps, "late")):
                tag = f"entry{codes}_{name}"
                values = {"band": int(plain["band"]), "percent": f"{100 * (codes - own) * step:.4f}",
                          "edge": f"{edge:.1f}"}
                trace, printed = run_case("entry_error", quiet, folder, values, tag=tag)
                write = command_time_us("entry_error", ["write", "1", str(RETARGET_TO)])
                entered = entered_code(trace, write)[1]
                settled = final_code(trace)[1]
                entry[tag] = (settle_us(trace, write), lock_us(trace, write), printed.get("fallbacks"))
                print(f"entry {codes} codes, first edge {name} ({edge:+.0f} ps): entered at code {entered:.2f}, "
                      f"settled at {settled:.2f} ({entered - settled:+.2f} codes); within {SETTLE_WINDOW_PS:g} ps "
                      f"after {entry[tag][0]:.3f} us, locked after {entry[tag][1]:.3f} us, "
                      f"falls back to frequency acquisition {printed.get('fallbacks', float('nan')):.0f} times")
        figures["entry"] = entry

    def bandwidth():
        # closed-loop bandwidth in both gears, with noise, where the DCO's step a code is largest
        n_fast = bandwidth_point(curve)[0]
        gains = gear_gains()
        fraction = delay_fraction(model.read_parameters(params), n_fast)
        result = {}
        for gear, control in (("acquisition", 1), ("tracking", 2)):
            # the model runs of the seeds side by side, as they run no ngspice
            with ThreadPoolExecutor(WORKERS) as pool:
                traces = list(pool.map(lambda seed: run_case("bandwidth", params, folder,
                                                             {"n": n_fast, "control": control},
                                                             tag=f"bandwidth_{gear}_{seed}", seed=seed)[0], NOISE_SEEDS))
            print(f"bandwidth, {gear} gear held, N = {n_fast}, reference and DCO jitter as the stimulus, "
                  f"{len(NOISE_SEEDS)} seeds:")
            result[gear] = bandwidth_mhz({f"seed {seed}": trace for seed, trace in zip(NOISE_SEEDS, traces)},
                                         *gains[gear], fraction)[0]
            print(f"  -3 dB of the fitted loop at {result[gear]:.2f} MHz", flush=True)
        figures.update(n_fast=n_fast, acq=result["acquisition"],
                       ratio=result["tracking"] / result["acquisition"])

    attempt("cold start", cold_start)
    attempt("retarget", retarget)
    attempt("retarget after drift", retarget_drift)
    attempt("entry errors", entry_errors)
    attempt("bandwidth", bandwidth)
    return figures, failures


def quiet_path(params):
    return Path(params).with_name("model_params_quiet.txt")


def quiet_parameters(params):
    """A copy of the parameter file beside it with the DCO's jitter at 0."""
    text = Path(params).read_text()
    text, count = re.subn(r"^dco_jitter_ps 0 0 \S+$", "dco_jitter_ps 0 0 0", text, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{params} has no single dco_jitter_ps entry")
    path = quiet_path(params)
    path.write_text(text.replace("\n", "\n# dco_jitter_ps set to 0 for the settling cases\n", 1))
    return path


# bench pd: keeper code from the logic's calibration around the model, steps on transistors

def calibration_n(curve):
    """N = 16, where the logic calibrates at start-up, or the highest N with a lock code below it."""
    for n in range(16, 7, -1):
        if lock_point(curve, n)[1] is not None:
            return n
    raise RuntimeError("no N has a lock code in the fitted table")


def calibrated_keeper(params, curve, folder):
    n = calibration_n(curve)
    if n != 16:
        print(f"calibration: N = 16 has no lock code in the fitted table, so the logic calibrates at N = {n}")
    trace, printed = run_case("calibrate", params, folder, {"n": n})
    for name in ("keeper", "cal_failed", "locked"):
        if name not in printed:
            raise RuntimeError(f"the calibration case printed no {name}")
    if printed["cal_failed"] != 0:
        raise RuntimeError(f"the logic's calibration failed at N = {n} (cal_failed)")
    if printed["locked"] != 1:
        raise RuntimeError(f"the loop is not locked at the end of the calibration case at N = {n}")
    keeper = int(printed["keeper"])
    print(f"calibration: the logic picks keeper code {keeper} at N = {n}, around the model fitted at this corner "
          f"by this run ({Path(params).name})", flush=True)
    return keeper


def measure_steps(header, netlist, folder, keeper, centres):
    """Thresholds at the keeper code on the pd_gain bench's deck, each from a sweep of PD_FINE around
    the flip that the model's detector deck bisected to 1 ps (centres, at that deck's buffered
    inputs), wider where it misses."""
    os.environ.setdefault("ROOT", str(ROOT))

    def fine_run(name, reach):
        # The first compare of a run is a lead-in and is dropped, because the detector's state
        # before it is the operating point's, not that of a neighbouring compare.
        # pd_gain.sp has no node shunt, and a run can stop with "timestep too small" at a source's
        # corner, as the model's detector deck did at fast; the run is then repeated once with one
        # more lead-in compare, which moves every corner in time, and that compare is dropped too.
        centre = centres[name]
        for lead in (1, 2):
            values = {**pd_gain.STEP_RUN, "tstart": centre - reach - lead * PD_FINE, "tstep": PD_FINE,
                      "cycles": int(round(2 * reach / PD_FINE)) + 1 + lead}
            try:
                result = pd_gain.run(header, netlist, folder / f"fine_{name}_{lead}_{reach * 1e12:g}", keeper, values)
                break
            except RuntimeError as error:
                if "timestep too small" not in str(error).lower() or lead == 2:
                    raise
                print(f"pd: {name} fine run stopped with timestep too small, run again from one compare "
                      f"earlier", flush=True)
        return model.count_threshold(result["states"][name][lead:], result["inputs"][lead:], name.startswith("up"))

    def refine(name):
        try:
            return fine_run(name, PD_FINE_REACH)
        except ValueError:
            print(f"pd: {name} lies more than {PD_FINE_REACH * 1e12:.2f} ps from the model deck's "
                  f"{centres[name] * 1e12:+.2f} ps, run again {PD_WIDE_REACH * 1e12:g} ps either side", flush=True)
        try:
            return fine_run(name, PD_WIDE_REACH)
        except ValueError as error:
            raise RuntimeError(f"keeper {keeper}: {name} within {PD_WIDE_REACH * 1e12:.2f} ps of the model deck's "
                               f"{centres[name] * 1e12:+.2f} ps: {error}") from None

    outputs = pd_gain.OUTPUTS
    with ThreadPoolExecutor(PD_STEP_WORKERS) as pool:
        fine = dict(zip(outputs, pool.map(refine, outputs)))
    for name in outputs:
        print(f"pd: {name} at {fine[name] * 1e12:+.2f} ps on the pd_gain deck, {centres[name] * 1e12:+.2f} ps at "
              "the model's detector deck's buffered inputs", flush=True)
    up = [fine[f"up{k}"] for k in range(4)]
    dn = [fine[f"dn{k}"] for k in range(4)]
    return up, dn, pd_gain.steps([centres[f"up{k}"] for k in range(4)], [centres[f"dn{k}"] for k in range(4)])


def run_pd(header, netlist, folder, params, curve):
    keeper = calibrated_keeper(params, curve, folder)
    fitted = folder / "fit" / f"pd_k{keeper}" / "flips.txt"
    if fitted.is_file():
        centres = read_flips(fitted)
    else:
        print(f"pd: keeper code {keeper} was not fitted, its flips are bisected on the model's detector deck first",
              flush=True)
        fit_keeper(header, netlist, folder / f"pd_k{keeper}", keeper)
        centres = read_flips(folder / f"pd_k{keeper}" / "flips.txt")
    up, dn, coarse_steps = measure_steps(header, netlist, folder, keeper, centres)
    steps = pd_gain.steps(up, dn)
    print(f"pd: keeper {keeper}, thresholds at {PD_FINE * 1e12:g} ps: up "
          + " ".join(f"{value * 1e12:+.2f}" for value in up) + ", dn "
          + " ".join(f"{value * 1e12:+.2f}" for value in dn) + " ps", flush=True)
    print("pd: steps on the model's detector deck at 1 ps (up 1-0, 2-1, 3-2, then down): "
          + " ".join(f"{value * 1e12:.1f}" for value in coarse_steps) + " ps", flush=True)
    print(f"pd: steps at {PD_FINE * 1e12:g} ps: " + " ".join(f"{value * 1e12:.2f}" for value in steps) + " ps",
          flush=True)
    return keeper, steps


def detector_offset(entries, keeper):
    """The model's offset at a keeper code, in seconds: interpolated between the fitted codes, held beyond."""
    offsets = {first: value for (name, first, _), value in entries.items() if name == "pd_offset_ps"}
    if not offsets:
        raise RuntimeError("the parameter file holds no pd_offset_ps")
    codes = sorted(offsets)
    return 1e-12 * model.interpolate_held(codes, [offsets[code] for code in codes], keeper)


def loop_run():
    """benches/loop.py's run, looked up before the fit so that a missing one fails at once."""
    try:
        from benches import loop
    except ImportError as error:
        raise RuntimeError(f"benches/loop.py cannot be imported: {error}") from None
    if not hasattr(loop, "run"):
        raise RuntimeError("benches/loop.py has no run(header, netlist, folder, params, curve, keeper) yet")
    return loop.run


def run_loop(header, netlist, folder, params, curve, keeper):
    return loop_run()(header, netlist, folder, params, curve, keeper)


def main(mode):
    if mode not in ("model", "pd", "loop"):
        raise RuntimeError(f"unknown mode {mode}: model, pd or loop")
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    model_binary()
    if mode == "loop":
        loop_run()
    before = ngspice.cpu_seconds()
    # The DCO's jitter only matters to the model's noise cases, and pd and loop calibrate and lock
    # at N = 16 alone, so they fit without the jitter and walk that N's lock point only.
    moduli = range(8, 17) if mode == "model" else (16,)
    params, curve = fit(header, netlist, folder / "fit", noise=mode == "model", moduli=moduli,
                        workers=CRITICAL_FIT_WORKERS if mode in ("loop", "pd") else WORKERS)
    fit_cpu = print_fit_cpu(folder / "fit")

    if mode == "pd":
        keeper, steps = run_pd(header, netlist, folder, params, curve)
        steps_cpu = sum(ngspice.cpu_under(path) for path in [*folder.glob("fine_*"), *folder.glob("pd_k*")])
        print(f"CPU: transistor steps {steps_cpu:.0f} s of ngspice; whole bench {ngspice.cpu_seconds() - before:.0f} s "
              f"(the fit's {fit_cpu:.0f} s, the calibration case and the steps)", flush=True)
        print("run: keeper code from the logic's calibration around the model fitted at this corner by this run, "
              "every step on transistors (schematic)")
        ngspice.figure("keeper_code", keeper)
        for value in steps:
            ngspice.figure("lsb_ps", value * 1e12)
        ngspice.figure("fit_cpu_s", fit_cpu)
        ngspice.figure("cpu_s", ngspice.cpu_seconds() - before)
        return 0

    if mode == "loop":
        keeper = calibrated_keeper(params, curve, folder)
        print(f"CPU: fit and calibration {ngspice.cpu_seconds() - before:.0f} s", flush=True)
        return run_loop(header, netlist, folder, params, curve, keeper) or 0

    cases_before = ngspice.cpu_seconds()
    figures, failures = run_model(params, curve, folder)
    print(f"CPU: fit {fit_cpu:.0f} s of ngspice, model cases {ngspice.cpu_seconds() - cases_before:.0f} s, whole bench "
          f"{ngspice.cpu_seconds() - before:.0f} s", flush=True)
    print("run: every figure below comes from the model, fitted at this corner by the runs above")
    for tag, (settle, lock, fallbacks) in figures.get("entry", {}).items():
        ngspice.figure(f"{tag}_settle_us", settle)
        ngspice.figure(f"{tag}_lock_us", lock)
    for name, key in (("bandwidth_n", "n_fast"), ("retarget_us", "retarget"), ("retarget_drift_us", "drift"),
                      ("acq_bandwidth_mhz", "acq"), ("gear_ratio", "ratio"), ("cold_start_us", "cold")):
        if key in figures:
            ngspice.figure(name, figures[key])
    ngspice.figure("fit_cpu_s", fit_cpu)
    ngspice.figure("cases_cpu_s", ngspice.cpu_seconds() - cases_before)
    ngspice.figure("cpu_s", ngspice.cpu_seconds() - before)
    # A case that ran and missed (no lock code for an N, a run ending out of lock) leaves its figure
    # unprinted, so that its row fails as not measured while the other rows are judged.
    for failure in failures:
        print(f"model: failed: {failure}", flush=True)
        print(f"model: failed: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "model"))
    except (RuntimeError, ValueError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'model'}: {error}", file=sys.stderr)
        sys.exit(1)
