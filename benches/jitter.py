#!/usr/bin/env python3
"""Random jitter estimate: DCO noise from .noise and its ISF from charge kicks, through the linear loop."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import jitter, ngspice, wave

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RTL = ROOT / "rtl" / "rufous_logic.sv"
TARGET_HZ = 1.6e9
REFERENCE_HZ = 100e6
FIRST_BAND = 5
STAGES = 4
KICKS = 24
KICK_PARTS = 2             # kick runs side by side, one ngspice process each
PUSH_WORKERS = 4           # one pushing run a bias line, all side by side
KICK_SOURCES = 12          # kick sources in jitter_dco.sp, so the most kicks a run
KICK_GAP_CYCLES = 5
# 0 spaces the kicks evenly; 0.6 packs them 4 times closer at the crossings of r1 than midway between
KICK_CROWDING = 0.6
CYCLE_POINTS = 1024
KICK_CHARGE = 0.25e-15
KICK_START = 3.5e-9
HOLD_SAVE, HOLD_STOP = 3e-9, 6e-9
HELD_FRACTIONS = (0.0, 0.15, 0.35, 0.65, 1.0)
NOISE_DECK = ROOT / "benches" / "jitter_noise.sp"
PUSH_DECK = "jitter_push.sp"
PUSH_SHIFT = 1e-3
# columns of the held stage's device file: tail, then load and npn on outn, then on outp
DEVICES = ("tail", "load_n", "npn_n", "load_p", "npn_p")
COPY_TOLERANCE = 1e-3
# the DCO's parts of the figure, each a term of dco_terms
DCO_SOURCES = ("white", "flicker_bias", "flicker_tail", "flicker_load", "flicker_npn", "flicker_rest")
LOW_HZ, HIGH_HZ = 1e4, 50e6
REFERENCE_FLOOR_DBC = -150


def stdcells():
    return STDCELLS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def bench_deck(deck, name, header, netlist, params):
    words = " ".join(f"{key}={value:.8g}" for key, value in params.items())
    return "\n".join([
        f"* {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells()}",
        f".include {ROOT / 'spice' / 'dco.sp'}",
        f".include {ROOT / 'benches' / 'dco_held.sp'}",
        f".include {ROOT / 'benches' / deck}",
        f".param {words}",
        ".end",
    ])


def code_bits(prefix, code):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(9)}


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def run_pair(header, netlist, folder, name, band, code_a, code_b, extra=None):
    """Both copies of jitter_dco.sp, each holding its code; returns time and the five saved columns.

    Every run holds the step to 200 points a cycle of the 3.2 GHz ring, as the kick run needs. The
    copies hold their codes from the operating point on, so the ring runs at its settled frequency
    within about 2 ns and a held-code run reads it from HOLD_SAVE.
    """
    params = {**band_bits(band), **code_bits("codea", code_a), **code_bits("codeb", code_b),
              "tstop": HOLD_STOP, "tstep": 1 / (200 * 2 * TARGET_HZ), "tsave": HOLD_SAVE, **(extra or {})}
    # each run in a folder of its own, because the deck's output file has one name
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(bench_deck("jitter_dco.sp", name, header, netlist, params), folder, name)
    data = ngspice.read_wrdata(folder / "dco.txt")
    (folder / "dco.txt").replace(folder / f"{name}.txt")
    if data.shape[1] != 10:
        raise ValueError(f"{name}: expected 10 columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(5)]


def ring_hz(t, v, skip=0.0):
    inside = t >= t[0] + skip
    return wave.frequency(t[inside], v[inside], 0.0, skip_cycles=1)


def lock_point(header, netlist, folder):
    """Band and code of the 1.6 GHz lock point, the local gain and the ring frequency there, from held codes."""
    ring_target = 2 * TARGET_HZ

    def band_run(band):
        return run_pair(header, netlist, folder, f"band_{band}", band, 0, 511)

    # the first band and the one above it side by side, since the walk mostly needs both
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip((FIRST_BAND, FIRST_BAND + 1), pool.map(band_run, (FIRST_BAND, FIRST_BAND + 1))))
    band, tried = FIRST_BAND, set()
    while True:
        tried.add(band)
        t, columns = runs[band] if band in runs else band_run(band)
        low, high = ring_hz(t, columns[0]), ring_hz(t, columns[1])
        print(f"band {band}: ring {low / 1e9:.4f} GHz at code 0, {high / 1e9:.4f} GHz at code 511", flush=True)
        if low > ring_target and band - 1 not in tried and band > 0:
            band -= 1
        elif high < ring_target and band + 1 not in tried and band < 7:
            band += 1
        elif low <= ring_target <= high:
            break
        else:
            raise ValueError(f"no band holds a {ring_target / 1e9:.3f} GHz ring")

    code = int(np.clip(round(511 * (ring_target - low) / (high - low)), 8, 503))
    for _ in range(3):
        t, columns = run_pair(header, netlist, folder, f"code_{code}", band, code - 8, code + 8)
        below, above = ring_hz(t, columns[0]), ring_hz(t, columns[1])
        gain = (above - below) / 16
        step = int(round((ring_target - 0.5 * (below + above)) / gain))
        print(f"band {band} code {code}: ring {below / 1e9:.4f} to {above / 1e9:.4f} GHz over 16 codes", flush=True)
        if abs(step) <= 8:
            # the pair brackets the lock point, so the last step needs no run of its own
            code += step
            ring = 0.5 * (below + above) + step * gain
            break
        code = int(np.clip(code + step, 8, 503))
    else:
        raise ValueError("the lock code search did not settle within three runs")
    return band, code, gain, ring


def rtl_parameters(path=RTL):
    """The logic's integer parameters by name, each evaluated from its default expression."""
    text = Path(path).read_text()
    values = {}
    for name, expression in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*([^,\n/]+(?:/[^,\n/]+)*?)\s*(?:,|\n|\))", text):
        expression = expression.split("//")[0].strip()
        if not re.fullmatch(r"[\w\s*/+-]+", expression):
            raise ValueError(f"{path}: cannot read parameter {name} = {expression!r}")
        python = re.sub(r"(?<!/)/(?!/)", "//", expression)
        values[name] = eval(python, {"__builtins__": {}}, dict(values))
    return values


def rtl_gains(path=RTL):
    """Tracking-gear loop gain words (2^-16 a reference cycle) and the detector LSB that the logic was
    built for, from its parameters."""
    values = rtl_parameters(path)
    for name in ("GAIN_P_TRK", "GAIN_I_TRK", "LSB_FS"):
        if name not in values:
            raise ValueError(f"{path}: no parameter {name}")
    return values["GAIN_P_TRK"], values["GAIN_I_TRK"], values["LSB_FS"] * 1e-15


def kick_phases(kicks=KICKS, crowding=KICK_CROWDING):
    """Phases of the kicks in the ring cycle from the rising crossing of r1, rising, densest at both crossings.

    The ISF falls steeply just after each crossing, so the kicks crowd there and thin out midway,
    where it changes slowly.
    """
    if kicks < 4 or not 0 <= crowding < 1:
        raise ValueError(f"cannot place {kicks} kicks at crowding {crowding}")
    even = (np.arange(kicks) + 0.5) / kicks
    return np.sort((even - crowding / (4 * np.pi) * np.sin(4 * np.pi * even)) % 1.0)


def kick_times(rises, phases, after, gap_cycles=KICK_GAP_CYCLES):
    """Times of kicks at the given phases, gap_cycles apart, from the reference copy's rising crossings of r1.

    The crossings are fitted with a line, cycle number against time, which carries them past the
    run that gave them. Kick k lands gap_cycles k cycles after the first crossing past after, at
    its phase of that cycle, so with rising phases in one cycle each kick is gap_cycles to
    gap_cycles + 1 cycles after the one before.
    """
    rises = np.asarray(rises, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if len(rises) < 4 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise ValueError("at least four rising crossings in order are needed to place the kicks")
    if len(phases) == 0 or np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise ValueError("kick phases must rise within [0, 1)")
    cycles = np.arange(len(rises))
    period, origin = np.polyfit(cycles, rises, 1)
    spread = np.max(np.abs(rises - (origin + period * cycles)))
    if spread > 0.01 * period:
        raise ValueError(f"the reference's crossings stray {spread / period:.3f} of a cycle from a steady ring")
    first = int(np.ceil((after - origin) / period))
    return origin + period * (first + gap_cycles * np.arange(len(phases)) + phases)


def isf_run(header, netlist, folder, band, code, ring_period, kicks=KICKS, parts=1, executor=None):
    """Kicked and reference copies at the lock code; returns the kick response and the node swing.

    A run of both copies unkicked gives the reference's crossings, and the kicks are placed on them
    at the phases of kick_phases. With parts > 1 the kicks are shared among runs side by side, each
    taking every parts-th phase, so that together they hold the same phases as one run. Given an
    executor, every run goes through it, so that a caller's workers bound the ngspice processes.
    """
    if kicks % parts or kicks // parts > KICK_SOURCES:
        raise ValueError(f"{kicks} kicks do not split into {parts} equal parts of at most {KICK_SOURCES}")
    edge, width = 2e-12, 3e-12
    # A slow ring (the model's lock point at N = 8) needs more than the usual 1.5 ns of saved run
    # before the kicks to hold two whole cycles ahead of the first one.
    saved = KICK_START - 1.5e-9
    after = max(KICK_START, saved + 3.5 * ring_period)

    # reference crossings, read from HOLD_SAVE on, once the ring has settled
    step = {"tstep": ring_period / 200}
    if executor is None:
        t, columns = run_pair(header, netlist, folder, "isf_reference", band, code, code, step)
    else:
        t, columns = executor.submit(run_pair, header, netlist, folder, "isf_reference", band, code, code,
                                     step).result()
    rises = wave.crossings(t, columns[0], 0.0, "rise")
    phases = kick_phases(kicks)
    centres = [kick_times(rises, phases[index::parts], after) for index in range(parts)]

    def part(index):
        # pulse peaks are centred half a width after the rising edge
        starts = centres[index] - edge - 0.5 * width
        spacing = float(np.min(np.diff(centres[index])))
        extra = {"kick": KICK_CHARGE / (width + edge), "kickedge": edge, "kickwidth": width,
                 **{f"kickat{number + 1}": value for number, value in enumerate(starts)},
                 "tstop": centres[index][-1] + spacing - 0.02 * ring_period, "tsave": saved, **step}
        t, columns = run_pair(header, netlist, folder, "isf" if parts == 1 else f"isf_{index}", band, code, code,
                              extra)
        return t, columns, jitter.kick_response(t, columns[0], columns[1], centres[index])

    if executor is None:
        with ThreadPoolExecutor(parts) as pool:
            results = list(pool.map(part, range(parts)))
    else:
        results = list(executor.map(part, range(parts)))
    phases = np.concatenate([result[2][0] for result in results])
    shifts = np.concatenate([result[2][1] for result in results])
    period = float(np.mean([result[2][2] for result in results]))

    # differential node capacitance from the step that the first kick leaves on r1
    t, columns, _ = results[0]
    first = centres[0][0] - edge - 0.5 * width
    reference, kicked, stage_input = columns[0], columns[1], columns[2]
    difference = kicked - reference
    before = np.interp(first, t, difference)
    after = np.interp(first + 2 * edge + width, t, difference)
    if abs(before) > 1e-3 * np.ptp(reference) or after - before <= 0:
        raise ValueError(f"the first kick left no clean step on r1 ({before:.3g} V to {after:.3g} V)")
    capacitance = KICK_CHARGE / (after - before)

    # one cycle of the reference copy before the first kick: the stage input against phase
    rises = wave.crossings(t, reference, 0.0, "rise")
    rises = rises[rises < first - ring_period]
    if len(rises) < 2:
        raise ValueError("no whole reference cycle before the first kick")
    start = rises[-2]
    grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    cycle_input = np.interp(start + grid * period, t, stage_input)
    amplitude = float(np.max(np.abs(reference[t > first - 1.5e-9])))
    return phases, shifts, period, capacitance, amplitude, grid, cycle_input


def bias_lines(path=NOISE_DECK):
    """Names of the bias lines that the noise deck copies, from its bias_lines list.

    The deck holds the only list, so a line added there is split out here without a change.
    """
    text = Path(path).read_text()
    found = re.findall(r"^\s*set\s+bias_lines\s*=\s*\(([^)]*)\)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one bias_lines list, found {len(found)}")
    names = found[0].split()
    if not names or len(set(names)) != len(names) or not all(re.fullmatch(r"[a-z]\w*", name) for name in names):
        raise ValueError(f"{path}: cannot read the bias lines {found[0].strip()!r}")
    for name in names:
        if not re.search(rf"^xcopy_{name}\s+{name}\s+{name}_copy\s+bias_copy\s*$", text, re.MULTILINE | re.IGNORECASE):
            raise ValueError(f"{path}: bias line {name} has no copy xcopy_{name}")
    return names


def finished_analyses(output):
    """Plots that ngspice reports in its log. Its notes on stderr can land inside the stdout line
    "No. of Data Rows" (as "No. ofNote: ... Data Rows : 1"), so only the line's end is counted."""
    return len(re.findall(r"Data Rows\s*:\s*\d+", output))


def noise_run(header, netlist, folder, band, code, input_peak):
    """Noise of a held stage at each bias point, and each bias line with its copy at the operating point.

    Fails if a copy sits more than COPY_TOLERANCE off its line, because the held stages on the copies
    would then stand at another bias than the ring.
    """
    lines = bias_lines()
    held = {f"vd{index + 1}": fraction * input_peak for index, fraction in enumerate(HELD_FRACTIONS)}
    params = {**band_bits(band), **code_bits("code", code), **held}
    for stale in folder.glob("noise_*.txt"):
        stale.unlink()
    output = ngspice.run(bench_deck("jitter_noise.sp", "noise", header, netlist, params), folder, "noise")
    # each noise analysis makes a spectrum and an integrated plot: every line real, then none
    if finished_analyses(output) < 2 * 2 * len(HELD_FRACTIONS):
        raise ValueError("the noise deck did not finish every noise analysis")
    copies = jitter.bias_copies(output, lines, COPY_TOLERANCE)
    return held, copies


def estimate_grid():
    return np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), 600)


def held_spectra(folder, kind, white_at, grid):
    """W at the ring frequency and the excess over W on the grid at each held point of one run."""
    whites, excesses = [], []
    for index in range(len(HELD_FRACTIONS)):
        frequency, density = jitter.read_spectrum(folder / f"noise_{kind}_{index + 1}.txt")
        white, excess = jitter.split_spectrum(frequency, density ** 2, white_at, grid)
        whites.append(white)
        excesses.append(excess)
    return np.array(whites), np.array(excesses)


def device_spectra(folder, white_at, grid):
    """W and excess of each device of the held stage at each point, referred to the stage output current.

    Each device's output noise is scaled by the run's own ratio of input to output noise.
    Returns arrays of (points, devices) and (points, devices, grid).
    """
    whites, excesses = [], []
    for index in range(len(HELD_FRACTIONS)):
        frequency, current = jitter.read_spectrum(folder / f"noise_local_{index + 1}.txt")
        name = folder / f"noise_devices_{index + 1}.txt"
        data = ngspice.read_wrdata(name)
        if data.shape != (len(frequency), 2 * (1 + len(DEVICES))):
            raise ValueError(f"{name}: expected {len(frequency)} rows of {2 * (1 + len(DEVICES))} columns, "
                             f"found {data.shape[0]} of {data.shape[1]}")
        if not np.allclose(data[:, 0::2], frequency[:, None], rtol=1e-6) or np.any(data[:, 1] <= 0) \
                or np.any(data[:, 3::2] < 0):
            raise ValueError(f"{name} does not match the local spectrum")
        transfer = (current / data[:, 1]) ** 2
        parts = [jitter.split_spectrum(frequency, data[:, 2 * column + 3] ** 2 * transfer, white_at, grid)
                 for column in range(len(DEVICES))]
        whites.append([part[0] for part in parts])
        excesses.append([part[1] for part in parts])
    return np.array(whites), np.array(excesses)


def white_term(phases, h, cycle_input, points, shared_white, local_white):
    """<h^2 W> of the four stages, with W read from the held points by the stage input's magnitude.

    The bias lines' white noise (shared less local, floored at zero) adds in power like the stage's own.
    """
    _, square_grid = jitter.on_grid(phases, np.asarray(h, dtype=float) ** 2, len(cycle_input))
    level = np.abs(cycle_input)
    white_local = np.interp(level, points, local_white)
    white_shared = np.clip(np.interp(level, points, shared_white) - white_local, 0, None)
    return STAGES * float(np.mean(square_grid * (white_local + white_shared)))


def dco_terms(phases, h, cycle_input, points, shared, local, devices):
    """White term and low-frequency terms T(f) of the four stages' own devices on the estimate's grid.

    shared and local are pairs (W at each held point, excess over W at each point on the grid), with
    every bias line real and with none; devices the held stage's devices in the run with none, held
    with the stage input positive (outn low). A T(f) adds T / (2 pi f)^2 to the phase, as the white
    term does.

    The tail's current goes to the side the stage input points to, so its part follows the stage's
    state over the whole cycle. A load or an npn has a side of its own and carries current in one
    half cycle, so each one is a source of its own and the four add in power. The rest of the
    stage's noise (the next stage's base current, the capacitor switches) is taken to follow the
    stage's state like the tail, which bounds it from above.

    flicker_bias_held is the bias lines' part as the held stage reads it, summed over the stages
    before squaring. It is not the figure's: the held stage sits at the static output of its input,
    where the replica's answer on vpl cancels a tail current's change, while the moving ring's
    frequency follows it. The figure takes the lines from their pushing instead (line_noise_run).
    """
    _, h_grid = jitter.on_grid(phases, h, len(cycle_input))
    level = np.abs(cycle_input)
    sign = np.sign(cycle_input)
    positive = cycle_input >= 0
    points = np.asarray(points, dtype=float)

    def along(values):
        # excess at the held points by the grid, onto the cycle by the grid
        values = np.asarray(values, dtype=float)
        if values.shape[0] != len(points):
            raise ValueError(f"noise must be given at {len(points)} held points, not {values.shape[0]}")
        return np.array([np.interp(level, points, column) for column in values.T])

    def with_state(excess):
        return np.mean(h_grid * sign * np.sqrt(np.clip(excess, 0, None)), axis=-1)

    def own_side(on_n, on_p):
        # the device on outn at a positive input stands where the one on outp stands at a negative one
        return (np.mean(h_grid * np.sqrt(np.where(positive, on_n, on_p)), axis=-1) ** 2
                + np.mean(h_grid * np.sqrt(np.where(positive, on_p, on_n)), axis=-1) ** 2)

    excess = np.asarray(devices[1], dtype=float)
    if excess.ndim != 3 or excess.shape[:2] != (len(points), len(DEVICES)):
        raise ValueError(f"device noise must be {len(points)} points by {len(DEVICES)} devices, "
                         f"not {excess.shape[:2]}")
    tail, load_n, npn_n, load_p, npn_p = (along(excess[:, column]) for column in range(len(DEVICES)))
    excess_local = along(local[1])
    excess_shared = along(shared[1])
    return {"white": white_term(phases, h, cycle_input, points, shared[0], local[0]),
            "flicker_bias_held": (STAGES * with_state(excess_shared - excess_local)) ** 2,
            "flicker_tail": STAGES * with_state(tail) ** 2,
            "flicker_load": STAGES * own_side(load_n, load_p),
            "flicker_npn": STAGES * own_side(npn_n, npn_p),
            "flicker_rest": STAGES * with_state(excess_local - tail - load_n - npn_n - load_p - npn_p) ** 2,
            "flicker_stage_with_state": STAGES * with_state(excess_local) ** 2}


def deck_parameters(deck):
    """Names that a deck's .param lines declare."""
    names = set()
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(word.split("=")[0] for word in line.split()[1:])
    return names


def pushing_run(header, netlist, folder, band, code, lines):
    """Ring frequency change per volt of each bias line at the lock code (Hz/V), the other lines held.

    Each run holds two copies whose ring and buffer see the line PUSH_SHIFT down and up, and the
    runs go side by side.
    """
    missing = [line for line in lines if f"shift_{line}" not in deck_parameters(PUSH_DECK)]
    if missing:
        raise ValueError(f"benches/{PUSH_DECK} cannot shift {', '.join(missing)}")

    def one(line):
        name = f"push_{line}"
        params = {**band_bits(band), **code_bits("code", code), "tstop": HOLD_STOP,
                  "tstep": 1 / (200 * 2 * TARGET_HZ), "tsave": HOLD_SAVE, f"shift_{line}": PUSH_SHIFT}
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        ngspice.run(bench_deck(PUSH_DECK, name, header, netlist, params), run, name)
        data = ngspice.read_wrdata(run / "push.txt")
        if data.shape[1] != 4:
            raise ValueError(f"{name}: expected 4 columns, found {data.shape[1]}")
        return jitter.pushing(ring_hz(data[:, 0], data[:, 1]), ring_hz(data[:, 0], data[:, 3]), PUSH_SHIFT)

    with ThreadPoolExecutor(PUSH_WORKERS) as pool:
        return dict(zip(lines, pool.map(one, lines)))


def bias_line_terms(header, netlist, folder, band, code, lines):
    """Each line's pushing of the ring at the lock code, and the ring's frequency noise from the lines."""
    gains = pushing_run(header, netlist, folder, band, code, lines)
    # a folder of its own, since the device noise run may share the time
    run = folder / "lines"
    run.mkdir(parents=True, exist_ok=True)
    return gains, line_noise_run(header, netlist, run, band, code, gains, estimate_grid())


def line_noise_run(header, netlist, folder, band, code, gains, grid):
    """T(f) of the ring's frequency noise from every bias line at once ("all") and from each line alone.

    The lines are the noise deck's, with the DCO's gate load. Their noise is correlated, because the
    replica sets vpl from vtail and vstat, so one source sums the lines, each weighted by its
    pushing, and .noise adds every device's part through all the lines at once. The lines' noise
    lies far below the ring frequency, so the ring follows it as it follows a static shift.
    """
    text = NOISE_DECK.read_text()
    outputs = {"all": " + ".join(f"({gain:.8g})*v({line})" for line, gain in gains.items()),
               **{line: f"({gain:.8g})*v({line})" for line, gain in gains.items()}}
    lines = [text[:text.index(".control")].rstrip(), ""]
    lines += [f"bpush_{name} push_{name} 0 v = {expression}" for name, expression in outputs.items()]
    lines += [".control", "set num_threads=1", "op"]
    for name in outputs:
        lines += [f"noise v(push_{name}) i1 dec 5 1k 100meg", "setplot previous",
                  f"wrdata push_{name}.txt onoise_spectrum"]
    lines += [".endc", ""]
    deck = folder / "jitter_lines.sp"
    deck.write_text("\n".join(lines))
    for stale in folder.glob("push_*.txt"):
        stale.unlink()
    output = ngspice.run(bench_deck(deck, "lines", header, netlist, {**band_bits(band), **code_bits("code", code)}),
                         folder, "lines")
    if finished_analyses(output) < 2 * len(outputs):
        raise ValueError("the lines' noise deck did not finish every noise analysis")
    return {name: jitter.pushing_term(*jitter.read_spectrum(folder / f"push_{name}.txt"), grid) for name in outputs}


def loop_estimate(terms, ring_hz, step_s, proportional, integral, lsb_s):
    """Each source's time-error spectrum at the output in the tracking gear, and the total.

    The detector's error depends on the jitter it sees, so it is iterated.
    """
    frequency = estimate_grid()
    closed, error = jitter.transfers(frequency, proportional, integral, REFERENCE_HZ)
    sources = {f"dco_{name}": jitter.dco_time_noise(frequency, ring_hz, terms[name], 0.0) * error
               for name in DCO_SOURCES}
    sources.update({
        "sigma_delta": jitter.sigma_delta_time_noise(frequency, step_s, REFERENCE_HZ) * error,
        "reference": jitter.reference_time_noise(frequency, REFERENCE_FLOOR_DBC, REFERENCE_HZ) * closed,
    })
    sigma = 0.5 * lsb_s
    for _ in range(20):
        variance = jitter.quantiser_variance(lsb_s, sigma)
        sources["detector"] = jitter.sampled_white(variance, REFERENCE_HZ) * closed
        total = sum(sources.values())
        sigma = jitter.rms_time(frequency, total, LOW_HZ, HIGH_HZ)
    return frequency, sources, total


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    for cell in ("bias_cell", "dco_stage", "dco_dac", "dco_replica", "cml_divide2", "cml_to_cmos"):
        if f".subckt {cell} " not in Path(netlist).read_text().lower():
            raise RuntimeError(f"{cell} is not in {netlist}")

    # lock point and gain
    band, code, gain, ring = lock_point(header, netlist, folder)
    ring_hz = 2 * TARGET_HZ
    step_s = gain / ring_hz / REFERENCE_HZ
    print(f"lock point: band {band}, code {code}, ring gain {gain / 1e6:.4f} MHz a code, "
          f"{1e6 * gain / ring_hz:.1f} ppm a code, phase step {1e12 * step_s:.3f} ps a reference cycle", flush=True)

    # The bias lines' pushing and their noise depend on the lock point alone, so they run beside the
    # kicks in a thread of their own.
    lines = bias_lines()
    side = ThreadPoolExecutor(1)
    lines_job = side.submit(bias_line_terms, header, netlist, folder, band, code, lines)

    # impulse sensitivity
    phases, shifts, period, capacitance, amplitude, _, cycle_input = isf_run(
        header, netlist, folder, band, code, 1 / ring, parts=KICK_PARTS)
    h = jitter.sensitivity(phases, shifts, KICK_CHARGE, period)
    swing = capacitance * amplitude
    gamma_rms, gamma_dc = jitter.isf_summary(phases, h, swing)
    with open(folder / "isf.csv", "w") as handle:
        handle.write("phase,shift_ps,gamma\n")
        for order in np.argsort(phases):
            handle.write(f"{phases[order]:.4f},{1e12 * shifts[order]:.5f},{h[order] * swing:.5f}\n")
    print(f"isf: {len(phases)} kicks of {1e15 * KICK_CHARGE:.2f} fC, ring {1e-9 / period:.4f} GHz, "
          f"node {1e15 * capacitance:.1f} fF differential, amplitude {amplitude:.3f} V, charge swing "
          f"{1e15 * swing:.2f} fC, Gamma rms {gamma_rms:.4f}, dc {gamma_dc:.4f}", flush=True)

    # device noise at the held bias points
    held, copies = noise_run(header, netlist, folder, band, code, float(np.max(np.abs(cycle_input))))
    for line, (line_v, copy_v) in copies.items():
        print(f"bias line {line}: {line_v:.6f} V, its copy {copy_v:.6f} V ({1e3 * (copy_v - line_v):+.3f} mV)",
              flush=True)
    offsets = estimate_grid()
    shared = held_spectra(folder, "shared", 1 / period, offsets)
    local = held_spectra(folder, "local", 1 / period, offsets)
    devices = device_spectra(folder, 1 / period, offsets)
    points = np.array(list(held.values()))
    at_1mhz = int(np.argmin(np.abs(offsets - 1e6)))

    def pa(power):
        return f"{1e12 * np.sqrt(power):.2f}"

    for index, value in enumerate(points):
        print(f"held input {1e3 * value:6.1f} mV: white {pa(shared[0][index])} pA/rtHz ({pa(local[0][index])} with "
              f"the lines noiseless); excess at 1 MHz {pa(shared[1][index, at_1mhz])} pA/rtHz, "
              f"{pa(local[1][index, at_1mhz])} with the lines noiseless; "
              + ", ".join(f"{name} {pa(devices[1][index, column, at_1mhz])}"
                                 for column, name in enumerate(DEVICES)), flush=True)

    # ISF with each node's noise over the cycle
    terms = dco_terms(phases, h, cycle_input, points, shared, local, devices)

    # bias lines by their pushing of the ring, each with the others held
    if list(copies) != lines:
        raise ValueError(f"the noise deck's bias lines {list(copies)} are not the deck's {lines}")
    gains, pushed = lines_job.result()
    side.shutdown()
    print("pushing at the lock code: " + ", ".join(f"{line} {gain / 1e9:+.3f} GHz/V" for line, gain in gains.items()),
          flush=True)
    print("frequency noise of the ring at 1 MHz from the bias lines: "
          + ", ".join(f"{name} {np.sqrt(term[at_1mhz]) / (2 * np.pi):.1f} Hz/rtHz" for name, term in pushed.items()),
          flush=True)
    terms["flicker_bias"] = pushed["all"]

    # loop in the tracking gear
    kp_word, ki_word, lsb_s = rtl_gains()
    proportional, integral = jitter.loop_gains(kp_word, ki_word, step_s, lsb_s)
    corner = jitter.bandwidth(proportional, integral, REFERENCE_HZ)
    print(f"tracking gear: KP {kp_word}, KI {ki_word}, LSB {1e12 * lsb_s:.1f} ps, loop gain {proportional:.4f} "
          f"proportional, {integral:.5f} integral, closed-loop -3 dB at {corner / 1e6:.2f} MHz", flush=True)
    frequency, sources, total = loop_estimate(terms, ring_hz, step_s, proportional, integral, lsb_s)
    rms = {name: jitter.rms_time(frequency, value, LOW_HZ, HIGH_HZ) for name, value in sources.items()}
    total_rms = jitter.rms_time(frequency, total, LOW_HZ, HIGH_HZ)

    for name, value in rms.items():
        print(f"estimate {name}: {1e12 * value:.3f} ps rms, {100 * value ** 2 / total_rms ** 2:.1f}% of the power",
              flush=True)
    with open(folder / "phase_noise.json", "w") as handle:
        json.dump({"carrier_hz": TARGET_HZ, "frequency_hz": frequency.tolist(),
                   "sources_s2_per_hz": {name: value.tolist() for name, value in sources.items()},
                   "total_s2_per_hz": total.tolist(), "rms_s": {**rms, "total": total_rms},
                   "bandwidth_hz": corner}, handle)
    print(f"estimate of random jitter, 10 kHz to 50 MHz at 1.6 GHz, from .noise, the ISF and the linear loop: "
          f"{1e12 * total_rms:.3f} ps rms", flush=True)

    # the bias lines one at a time, and two bounds on the assumptions
    error = jitter.transfers(frequency, proportional, integral, REFERENCE_HZ)[1]

    def dco_rms(term):
        return jitter.rms_time(frequency, jitter.dco_time_noise(frequency, ring_hz, term, 0.0) * error,
                               LOW_HZ, HIGH_HZ)

    for line in copies:
        print(f"estimate by bias line, {line}: bias flicker {1e12 * dco_rms(pushed[line]):.3f} ps rms with {line} "
              f"alone pushing, against {1e12 * rms['dco_flicker_bias']:.3f} ps with every line", flush=True)
    print(f"estimate of the bias lines' flicker as the held stage reads it: {1e12 * dco_rms(terms['flicker_bias_held']):.3f} "
          f"ps rms (not the figure)", flush=True)
    apart = sources["dco_flicker_bias"] / STAGES
    total_apart = jitter.rms_time(frequency, total - sources["dco_flicker_bias"] + apart, LOW_HZ, HIGH_HZ)
    print(f"estimate with the bias lines' flicker taken as independent in each stage: "
          f"{1e12 * total_apart:.3f} ps rms (not the figure)", flush=True)
    stage_parts = ("dco_flicker_tail", "dco_flicker_load", "dco_flicker_npn", "dco_flicker_rest")
    coherent = jitter.dco_time_noise(frequency, ring_hz, terms["flicker_stage_with_state"], 0.0) * error
    total_coherent = jitter.rms_time(frequency, total - sum(sources[name] for name in stage_parts) + coherent,
                                     LOW_HZ, HIGH_HZ)
    print(f"estimate with the stage's devices summed as one source that follows the stage's state: "
          f"{1e12 * total_coherent:.3f} ps rms (not the figure)", flush=True)
    ngspice.figure("rms_ps", 1e12 * total_rms)
    ngspice.figure("cpu_minutes", ngspice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
