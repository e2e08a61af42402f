"""Measurements of the model fit and of the closed-loop model's traces."""

import csv
from pathlib import Path

import numpy as np

from measure import wave

LEVELS = (1, 2, 3)
TRACE_COLUMNS = ["cycle", "time_ns", "phase_error_ps", "band", "code", "code_fraction", "locked", "gear",
                 "state", "saturated"]


# fit: DCO, divider and detector

def window_crossings(rises, falls, start, stop):
    """Rising and falling crossings together, in time order, inside one window."""
    edges = np.sort(np.concatenate([np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)]))
    return edges[(edges >= start) & (edges <= stop)]


def slot_frequency(rises, falls, start, stop, minimum=4):
    """Mean frequency of a differential signal from both its crossings inside one window.

    Rising and falling crossings together split the window into half periods, so a slow band
    still gets a few of them in a short window.
    """
    inside = window_crossings(rises, falls, start, stop)
    if len(inside) < max(minimum, 3):
        raise ValueError(f"fewer than {max(minimum, 3)} crossings between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (2 * (inside[-1] - inside[0]))


def slot_length(frequency, settle, crossings, spare=0.1e-9, grid=1e-9):
    """Slot that holds the settling time and then a window of the given number of crossings.

    The length is rounded up to the grid, and one more half period keeps the last crossing clear
    of the window's end.
    """
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"no slot for a frequency of {frequency}")
    needed = settle + (crossings + 1) / (2 * frequency) + spare
    return float(grid * np.ceil(needed / grid - 1e-9))


def period_jitter(white_terms, ring_hz):
    """rms period jitter of a ring from the white part of its phase noise.

    white_terms is the ISF-weighted white current noise, so that the one-sided phase noise is
    S_phi = white_terms / (2 pi f)^2. The phase then diffuses by white_terms / 2 rad^2 a second,
    and one period of 1 / ring_hz gathers that in time as white_terms / (2 (2 pi ring_hz)^2 ring_hz).
    """
    if not np.isfinite(white_terms) or white_terms < 0:
        raise ValueError(f"white noise terms must be finite and not negative, not {white_terms}")
    if not np.isfinite(ring_hz) or ring_hz <= 0:
        raise ValueError(f"ring frequency must be positive, not {ring_hz}")
    return float(np.sqrt(white_terms / (2 * (2 * np.pi * ring_hz) ** 2 * ring_hz)))


def phase_at(rises, falls, times):
    """Phase in cycles of a differential signal at the given times, from both its crossings.

    Crossing k is k half cycles from the first one, and the phase is interpolated linearly between
    crossings, so a time outside the crossings raises.
    """
    edges = window_crossings(rises, falls, -np.inf, np.inf)
    times = np.asarray(times, dtype=float)
    if len(edges) < 2:
        raise ValueError("fewer than two crossings")
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise ValueError("a time lies outside the crossings")
    return 0.5 * np.interp(times, edges, np.arange(len(edges)))


def step_time_constant(rises, falls, capture, end, before_hz, after_hz):
    """Time constant of a frequency step, from the phase it loses against an instant step.

    The frequency moves from before_hz to after_hz from the capture on, and has reached after_hz by
    the end. The phase lost against a step at the capture, over the size of the step, is the
    integral of the part of the step that has not arrived yet: tau for a first-order settling,
    and the dead time plus tau when the settling starts late.
    """
    step = after_hz - before_hz
    if not (np.isfinite(step) and abs(step) > 1e-4 * abs(after_hz)):
        raise ValueError(f"no frequency step to time ({before_hz:.6g} to {after_hz:.6g} Hz)")
    if not end > capture:
        raise ValueError("the window must end after the capture")
    start, stop = phase_at(rises, falls, [capture, end])
    lost = after_hz * (end - capture) - (stop - start)
    return float(lost / step)


def divider_delay(clock_rises, retime_rises, fb_rises, after):
    """Delay from the output clock edge that starts the last count to the fb edge, mean over edges.

    Each fb edge is traced back to the retiming clock edge just before it, and that edge to the
    output clock edge just before it, so the delay never wraps by a clock period.
    """
    clock = np.asarray(clock_rises, dtype=float)
    retime = np.asarray(retime_rises, dtype=float)
    fb = np.asarray(fb_rises, dtype=float)
    fb = fb[fb > after]
    if len(fb) == 0:
        raise ValueError(f"no fb edge after {after * 1e9:.1f} ns")
    delays = []
    for edge in fb:
        launch = retime[retime < edge]
        if len(launch) == 0:
            raise ValueError(f"no retiming edge before the fb edge at {edge * 1e9:.3f} ns")
        source = clock[clock < launch[-1]]
        if len(source) == 0:
            raise ValueError(f"no clock edge before the retiming edge at {launch[-1] * 1e9:.3f} ns")
        delays.append(edge - source[-1])
    if np.ptp(delays) > 5e-12:
        raise ValueError(f"fb delays differ by {np.ptp(delays) * 1e12:.1f} ps from edge to edge")
    return float(np.mean(delays))


def detector_thresholds(inputs, up, dn):
    """Offset and the three level thresholds from a sweep of the input time (fb after ref).

    up and dn are lists of four per-compare output states (0 or 1). The sign flips where up0
    does; level L is reached at up_L on the up side and at dn_L on the down side, and its
    threshold is the mean distance of the two from each other's side, (up_L - dn_L) / 2, so
    that it stands above the offset. A threshold outside the sweep is nan.
    """
    if len(up) != 4 or len(dn) != 4:
        raise ValueError("four up and four dn outputs are needed")
    offset = wave.flip(up[0], inputs)
    if not np.isfinite(offset):
        raise ValueError("the sign never flips across the sweep")
    thresholds = []
    for level in LEVELS:
        rise = wave.flip(up[level], inputs)
        fall = wave.flip(dn[level], inputs)
        thresholds.append(0.5 * (rise - fall))
    for level, (low, high) in zip(LEVELS[1:], zip(thresholds, thresholds[1:])):
        if np.isfinite(low) and np.isfinite(high) and high <= low:
            raise ValueError(f"level {level} is reached no later than level {level - 1}")
    return offset, thresholds


def compare_edges(t, ref, fb, level, starts, reach):
    """Each compare's rising crossings of ref and fb, and its input (fb after ref).

    A compare takes the one rising crossing of each node that lies within reach of its start; none
    or more than one (a glitch through the level) raises. Returns three arrays, a value a compare:
    the inputs, the ref crossings and the fb crossings.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or len(starts) == 0 or not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise ValueError("compare starts must be finite and increasing")
    if not reach > 0 or np.any(np.diff(starts) < 2 * reach):
        raise ValueError("the reach must be positive and keep neighbouring compares apart")
    picked = []
    for name, values in (("ref", ref), ("fb", fb)):
        rises = wave.crossings(t, values, level, "rise")
        edges = []
        for start in starts:
            near = rises[np.abs(rises - start) < reach]
            if len(near) != 1:
                raise ValueError(f"{name} crosses {level:g} rising {len(near)} times within "
                                 f"{reach * 1e12:.0f} ps of the compare at {start * 1e9:.3f} ns, not once")
            edges.append(near[0])
        picked.append(np.array(edges))
    ref_edges, fb_edges = picked
    return fb_edges - ref_edges, ref_edges, fb_edges


def flip_bracket(inputs, states, rising):
    """The two neighbouring inputs across which an output last changes to its high side.

    inputs rise; a rising output goes from 0 to 1 with the input, a falling one from 1 to 0. The
    change is the one after which the output holds its high side to the end of the sweep. Returns
    None when the output never reaches its high side or is there from the first input.
    """
    inputs = np.asarray(inputs, dtype=float)
    states = np.asarray(states)
    if inputs.ndim != 1 or inputs.shape != states.shape or len(inputs) < 2:
        raise ValueError("inputs and states must be two 1-D arrays of one length, two or more")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("inputs must rise")
    if not np.all(np.isin(states, (0, 1))):
        raise ValueError("states must be 0 or 1")
    high = states == (1 if rising else 0)
    if not high[-1] or np.all(high):
        return None
    last_low = int(np.flatnonzero(~high)[-1])
    return float(inputs[last_low]), float(inputs[last_low + 1])


def narrow_bracket(bracket, probe, state, rising):
    """One bisection step: the half of the bracket that holds the change, given the state at probe."""
    low, high = bracket
    if not low < probe < high:
        raise ValueError(f"probe {probe:.4g} lies outside the bracket {low:.4g} to {high:.4g}")
    if state not in (0, 1):
        raise ValueError("state must be 0 or 1")
    reached = state == (1 if rising else 0)
    return (low, probe) if reached else (probe, high)


def keeper_thresholds(flips):
    """Offset and level thresholds of one keeper code from the flips of its eight outputs.

    flips maps up0 to up3 and dn1 to dn3 to the input (fb after ref) at which each output turns on
    (up) or off (dn). The offset is up0's flip; level L stands (up_L - dn_L) / 2 above it, as in
    detector_thresholds.
    """
    names = ["up0"] + [f"{side}{level}" for side in ("up", "dn") for level in LEVELS]
    for name in names:
        if name not in flips or not np.isfinite(flips[name]):
            raise ValueError(f"no flip of {name}")
    thresholds = [0.5 * (flips[f"up{level}"] - flips[f"dn{level}"]) for level in LEVELS]
    if thresholds[0] <= 0:
        raise ValueError("level 1 is reached on the down side above the up side")
    for level, (low, high) in zip(LEVELS[1:], zip(thresholds, thresholds[1:])):
        if high <= low:
            raise ValueError(f"level {level} is reached no later than level {level - 1}")
    return float(flips["up0"]), thresholds


def count_threshold(states, inputs, rising):
    """Threshold of an output from a fine sweep in equal steps, by counting the compares below it.

    Near its threshold the detector can dither between compares, so the output may change more than
    once. Each compare on the low side counts one step, which gives the midpoint of a clean change
    and the mean position of a dithered one. The sweep must start and end on settled sides.
    """
    states = np.asarray(states)
    inputs = np.asarray(inputs, dtype=float)
    if states.ndim != 1 or states.shape != inputs.shape or len(states) < 3:
        raise ValueError("states and inputs must be two 1-D arrays of one length, three or more")
    if not np.all(np.isin(states, (0, 1))):
        raise ValueError("states must be 0 or 1")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise ValueError("inputs must rise in equal steps")
    low = 0 if rising else 1
    if states[0] != low or states[-1] == low:
        raise ValueError("the sweep does not reach both sides of the threshold")
    return float(inputs[0] - 0.5 * steps[0] + steps[0] * np.count_nonzero(states == low))


def interpolate_log(points, values, at):
    """Piecewise-linear interpolation of log(value) against points, linear extension at the ends."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(points) < 2 or points.shape != values.shape or np.any(np.diff(points) <= 0):
        raise ValueError("two or more increasing points with one value each are needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("values must be finite and positive")
    logs = np.log(values)
    segment = int(np.clip(np.searchsorted(points, at) - 1, 0, len(points) - 2))
    x0, x1 = points[segment], points[segment + 1]
    return float(np.exp(logs[segment] + (logs[segment + 1] - logs[segment]) * (at - x0) / (x1 - x0)))


def interpolate_linear(points, values, at):
    """Piecewise-linear interpolation with linear extension past the ends."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(points) < 2 or points.shape != values.shape or np.any(np.diff(points) <= 0):
        raise ValueError("two or more increasing points with one value each are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    segment = int(np.clip(np.searchsorted(points, at) - 1, 0, len(points) - 2))
    x0, x1 = points[segment], points[segment + 1]
    return float(values[segment] + (values[segment + 1] - values[segment]) * (at - x0) / (x1 - x0))


def interpolate_held(points, values, at):
    """Piecewise-linear interpolation that holds the end values beyond the ends."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(points) < 1 or points.shape != values.shape or np.any(np.diff(points) <= 0):
        raise ValueError("one or more increasing points with one value each are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    return float(np.interp(at, points, values))


def write_parameters(path, header, entries):
    """The model's parameter file: comment lines, then one NAME INDEX1 INDEX2 VALUE a line."""
    lines = [f"# {line}" for line in header]
    for name, first, second, value in entries:
        if not np.isfinite(value):
            raise ValueError(f"{name} {first} {second} has no finite value")
        lines.append(f"{name} {int(first)} {int(second)} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The entries of a parameter file as a dict keyed by (name, index1, index2)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 4:
            raise ValueError(f"{path}:{number}: expected NAME INDEX1 INDEX2 VALUE")
        try:
            key = (text[0], int(text[1]), int(text[2]))
            value = float(text[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a parameter line: {line!r}") from None
        if key in entries:
            raise ValueError(f"{path}:{number}: {key} appears twice")
        entries[key] = value
    if not entries:
        raise ValueError(f"{path} holds no parameters")
    return entries


# closed-loop traces

def read_trace(path):
    """The model's trace as a dict of column arrays, one row a reference cycle."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if rows and rows[0][0].strip() == "cycle":
        rows = rows[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two cycles")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, row in enumerate(rows, 1):
        if len(row) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}: row {number} has {len(row)} fields, not {len(TRACE_COLUMNS)}")
        for name, text in zip(TRACE_COLUMNS, row):
            text = text.strip()
            try:
                columns[name].append(float(text))
            except ValueError:
                raise ValueError(f"{path}: row {number}: {name} is not a number: {text!r}") from None
    trace = {name: np.array(values) for name, values in columns.items()}
    for name in TRACE_COLUMNS:
        if not np.all(np.isfinite(trace[name])):
            raise ValueError(f"{path}: {name} holds a value that is not finite")
    if np.any(np.diff(trace["time_ns"]) <= 0):
        raise ValueError(f"{path}: time does not increase from cycle to cycle")
    return trace


def settling_time(times, errors, start, window, tail):
    """Time from start until the error stays within window of its final value.

    The final value is the mean of the last tail samples, which must all lie within the window
    of it; a run that has not settled by its end raises.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < tail + 1 or tail < 1:
        raise ValueError("times and errors must be two 1-D arrays longer than the tail")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("a time or error is not finite")
    if window <= 0:
        raise ValueError("the window must be positive")
    final = float(np.mean(errors[-tail:]))
    outside = np.abs(errors - final) > window
    if np.any(outside[-tail:]):
        raise ValueError("the error has not settled by the end of the run")
    after = times >= start
    if not np.any(after):
        raise ValueError("no sample after the start time")
    late = np.flatnonzero(outside & after)
    if len(late) == 0:
        return 0.0
    return float(times[late[-1] + 1] - start)


def lock_time(times, locked, start):
    """Time from start until the locked flag rises for the last time and holds to the end."""
    times = np.asarray(times, dtype=float)
    locked = np.asarray(locked, dtype=float)
    if times.ndim != 1 or times.shape != locked.shape or len(times) < 2:
        raise ValueError("times and flags must be two 1-D arrays of one length")
    if not np.all(np.isin(locked, (0, 1))):
        raise ValueError("the locked flag holds a value other than 0 and 1")
    if locked[-1] != 1:
        raise ValueError("the run ends out of lock")
    low = np.flatnonzero((locked == 0) & (times >= start))
    first = low[-1] + 1 if len(low) else int(np.searchsorted(times, start))
    return float(times[first] - start)


def transfer_noise(reference, feedback, segment):
    """Feedback over reference phase, Pxy / Pxx from Hann-windowed half-overlapping segments.

    Returns frequencies in cycles a reference period and the complex transfer.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.shape != feedback.shape or reference.ndim != 1:
        raise ValueError("reference and feedback must be two 1-D arrays of one length")
    if segment < 16 or len(reference) < 4 * segment:
        raise ValueError("the run must hold at least four segments of at least 16 cycles")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise ValueError("a phase is not finite")
    window = np.hanning(segment)
    pxx = np.zeros(segment // 2 + 1)
    pxy = np.zeros(segment // 2 + 1, dtype=complex)
    for first in range(0, len(reference) - segment + 1, segment // 2):
        x = reference[first:first + segment]
        y = feedback[first:first + segment]
        fx = np.fft.rfft((x - x.mean()) * window)
        fy = np.fft.rfft((y - y.mean()) * window)
        pxx += np.abs(fx) ** 2
        pxy += np.conj(fx) * fy
    if np.any(pxx[1:] == 0):
        raise ValueError("the reference holds no noise at some frequency")
    frequencies = np.fft.rfftfreq(segment)
    return frequencies[1:], pxy[1:] / pxx[1:]


def bandwidth_3db(frequencies, gains):
    """Lowest frequency at which the gain falls below 1/sqrt(2) of its lowest-frequency value,
    interpolated on a log frequency axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.abs(np.asarray(gains, dtype=complex))
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or len(frequencies) < 2:
        raise ValueError("frequencies and gains must be two 1-D arrays of one length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(gains)):
        raise ValueError("a gain is not finite")
    level = gains[0] / np.sqrt(2)
    below = np.flatnonzero(gains < level)
    if len(below) == 0:
        raise ValueError("the gain never falls 3 dB within the frequencies measured")
    index = below[0]
    if index == 0:
        raise ValueError("the gain is already 3 dB down at the first frequency")
    f0, f1 = np.log(frequencies[index - 1]), np.log(frequencies[index])
    g0, g1 = gains[index - 1], gains[index]
    return float(np.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0)))


# closed-loop bandwidth by a fit of the discrete loop

def loop_transfer(frequencies, proportional, integral, detector_gain, delay_fraction):
    """Closed-loop transfer of the discrete loop, fb phase over reference phase.

    frequencies are in cycles a reference period. The filter's gains act on the error of each compare,
    the bank captures the new code one cycle later, and the code path's settling plus the divider's
    delay (delay_fraction of a reference period) pushes that share of the code's phase into the cycle
    after: L = k (g_p + g_i / (1 - 1/z)) ((1 - a) z^-2 + a z^-3) / (1 - 1/z).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if not 0 <= delay_fraction < 1:
        raise ValueError(f"the delay must lie within one reference period, not {delay_fraction:g} of it")
    for name, value in (("proportional gain", proportional), ("integral gain", integral),
                        ("detector gain", detector_gain)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"the {name} must be positive, not {value}")
    inverse = np.exp(-2j * np.pi * frequencies)
    accumulate = 1 / (1 - inverse)
    gain = (detector_gain * (proportional + integral * accumulate)
            * ((1 - delay_fraction) * inverse ** 2 + delay_fraction * inverse ** 3) * accumulate)
    return gain / (1 + gain)


def loop_bandwidth(proportional, integral, detector_gain, delay_fraction, points=20000):
    """-3 dB frequency (cycles a reference period) of loop_transfer: where |H| last falls below
    1/sqrt(2) under half the reference, interpolated on a log axis."""
    frequencies = np.logspace(-5, np.log10(0.5), points)
    gains = np.abs(loop_transfer(frequencies, proportional, integral, detector_gain, delay_fraction))
    above = np.flatnonzero(gains >= 1 / np.sqrt(2))
    if len(above) == 0 or above[-1] == len(frequencies) - 1:
        raise ValueError("the fitted loop has no -3 dB point below half the reference")
    last = above[-1]
    return float(np.exp(np.interp(1 / np.sqrt(2), [gains[last + 1], gains[last]],
                                  [np.log(frequencies[last + 1]), np.log(frequencies[last])])))


def fit_detector_gain(frequencies, transfer, proportional, integral, delay_fraction, top=0.2,
                      bounds=(0.02, 20.0)):
    """The detector-gain factor that brings loop_transfer closest to a measured complex transfer.

    Every bin up to top (cycles a reference period) counts alike, by its complex difference, so no
    single bin sets the figure. A best factor at either bound fails, because the loop the fit
    assumes then cannot describe the measurement. Returns the factor and the rms difference.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != transfer.shape:
        raise ValueError("frequencies and transfer must be two 1-D arrays of one length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(transfer))):
        raise ValueError("a frequency or transfer value is not finite")
    used = (frequencies > 0) & (frequencies <= top)
    if np.count_nonzero(used) < 4:
        raise ValueError(f"fewer than four bins up to {top:g} of the reference to fit")

    def misfit(log_gain):
        model = loop_transfer(frequencies[used], proportional, integral, np.exp(log_gain), delay_fraction)
        return float(np.mean(np.abs(model - transfer[used]) ** 2))

    low, high = np.log(bounds[0]), np.log(bounds[1])
    grid = np.linspace(low, high, 241)
    costs = [misfit(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise ValueError(f"the detector gain fits best at the bound {np.exp(grid[best]):.3g}, so the loop "
                         "does not describe the measured transfer")
    # golden section inside the grid's neighbours
    a, b = grid[best - 1], grid[best + 1]
    ratio = (np.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(60):
        if misfit(c) < misfit(d):
            b = d
        else:
            a = c
        c, d = b - ratio * (b - a), a + ratio * (b - a)
    log_gain = 0.5 * (a + b)
    return float(np.exp(log_gain)), float(np.sqrt(misfit(log_gain)))
