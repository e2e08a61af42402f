"""Edge times, periods and phase errors from sampled waveforms.

Every function takes plain arrays (seconds and volts, or edge times) and raises ValueError on
missing, empty or garbled input, so a bench can never turn a broken run into a figure.
"""

import numpy as np


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise ValueError("time and value must be two 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards in the waveform")
    return t, v


def _edges(edges, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0:
        raise ValueError(f"no {what}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} must be finite and increasing")
    return edges


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    t, v = _trace(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        raise ValueError(f"the waveform never crosses {level:g} on a {edge} edge")
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transition_time(t, v, low, high, edge):
    """Mean transition time between two levels (10 and 90% for example), over every whole edge."""
    if high <= low:
        raise ValueError("the high level must lie above the low level")
    start, stop = (low, high) if edge == "rise" else (high, low)
    begins = crossings(t, v, start, edge)
    ends = crossings(t, v, stop, edge)
    spans = [ends[ends > begin][0] - begin for begin in begins if np.any(ends > begin)]
    if not spans:
        raise ValueError(f"no whole {edge} edge")
    return float(np.mean(spans))


def periods(t, v, level):
    """Rising-edge to rising-edge intervals."""
    edges = crossings(t, v, level, "rise")
    if len(edges) < 2:
        raise ValueError("a period needs two rising edges")
    return np.diff(edges)


def frequency(t, v, level, skip_cycles=0):
    """Mean frequency over the whole rising edges left after skipping the first ones."""
    edges = crossings(t, v, level, "rise")[skip_cycles:]
    if len(edges) < 2:
        raise ValueError(f"fewer than two rising edges after skipping {skip_cycles}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level):
    """High time over period, averaged over the whole periods of the trace."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise ValueError("a duty cycle needs two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ValueError("a period without exactly one falling edge")
        highs.append(inside[0] - start)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


def phase_errors(ref_edges, fb_edges):
    """Time of the nearest fb edge minus each ref edge: positive when fb lags.

    A ref edge with no fb edge within half a reference period gets nan, a slipped cycle.
    """
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if len(ref) < 2:
        raise ValueError("phase errors need two reference edges, for the period")
    half = 0.5 * float(np.median(np.diff(ref)))
    after = np.searchsorted(fb, ref)
    before = fb[np.clip(after - 1, 0, len(fb) - 1)]
    after = fb[np.clip(after, 0, len(fb) - 1)]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    errors = nearest - ref
    errors[np.abs(errors) >= half] = np.nan
    return errors


def flip(states, inputs):
    """Input halfway across the single change of a per-cycle output; nan if it never changes."""
    states = np.asarray(states)
    inputs = np.asarray(inputs, dtype=float)
    if states.ndim != 1 or states.shape != inputs.shape or len(states) < 2:
        raise ValueError("states and inputs must be two 1-D arrays of one length, two or more")
    changes = np.flatnonzero(np.diff(states) != 0)
    if len(changes) == 0:
        return float("nan")
    if len(changes) != 1:
        raise ValueError(f"output changes {len(changes)} times across the sweep")
    index = changes[0]
    return 0.5 * (inputs[index] + inputs[index + 1])


def lock_cycles(errors, window):
    """Cycles at the end of the run whose phase error stays within the window; nan counts as out."""
    if window <= 0:
        raise ValueError("the lock window must be positive")
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no phase errors")
    count = 0
    for error in errors[::-1]:
        if not np.isfinite(error) or abs(error) > window:
            break
        count += 1
    return count


def period_jitter_pp(periods_seen):
    """Peak-to-peak spread of the periods."""
    values = np.asarray(periods_seen, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("period jitter needs two periods")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("periods must be finite and positive")
    return float(values.max() - values.min())


def band_overlap_pct(lo1, hi1, lo2, hi2):
    """Overlap of two tuning ranges as a share of the narrower one, negative for a gap."""
    values = [lo1, hi1, lo2, hi2]
    if not all(np.isfinite(value) for value in values):
        raise ValueError("band edges must be finite")
    if hi1 <= lo1 or hi2 <= lo2:
        raise ValueError("each band must rise from its low end to its high end")
    overlap = min(hi1, hi2) - max(lo1, lo2)
    return 100.0 * overlap / min(hi1 - lo1, hi2 - lo2)


def count_errors(fast_edges, slow_edges, ratio):
    """Intervals between slow edges that hold other than ratio fast edges."""
    if int(ratio) != ratio or ratio < 1:
        raise ValueError("the ratio must be a whole number of at least 1")
    fast = _edges(fast_edges, "fast edges")
    slow = _edges(slow_edges, "slow edges")
    if len(slow) < 2:
        raise ValueError("a count needs two slow edges")
    if fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise ValueError("the fast edges do not span the slow ones")
    counts = np.searchsorted(fast, slow[1:]) - np.searchsorted(fast, slow[:-1])
    return int(np.sum(counts != ratio))


def sign_errors(errors, corrections, zero):
    """Cycles whose correction opposes the phase error that caused it.

    errors[k] is the phase error seen in cycle k (positive when fb lags) and corrections[k] the
    correction that it caused (positive when the DCO speeds up). zero is the detector's own zero:
    an error between 0 and zero lies on the detector's other side and carries no sign. A
    correction of 0 counts as wrong.
    """
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.ndim != 1 or errors.shape != corrections.shape or len(errors) == 0:
        raise ValueError("errors and corrections must be two 1-D arrays of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(corrections)) and np.isfinite(zero)):
        raise ValueError("an error, correction or the zero is not finite")
    signed = (errors > max(0.0, zero)) | (errors < min(0.0, zero))
    return int(np.sum(signed & (np.sign(corrections) != np.sign(errors))))
