"""Linear jitter estimate: ISF from charge kicks, device noise, loop transfer and integration.

Phase noise is carried as the one-sided spectral density of the time error, S_x in s^2/Hz, so the
same figure holds at the ring and after the /2. L(f) in dBc/Hz at a carrier f_c is
10 log10((2 pi f_c)^2 S_x / 2).
"""

import re

import numpy as np

from measure import ngspice, wave


def _positive(value, what):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive finite number, not {value!r}")
    return value


# noise spectra from .noise

def read_spectrum(path):
    """Frequency and input-referred noise density (A/sqrt(Hz)) from an ngspice wrdata file."""
    data = ngspice.read_wrdata(path)
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected at least three rows of frequency and density")
    if np.any(data[:, 0] <= 0) or np.any(data[:, 1] < 0):
        raise ValueError(f"{path}: a frequency or density is not finite and positive")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    return data[:, 0], data[:, 1]


def split_spectrum(frequency, power, white_at, grid):
    """White level W (A^2/Hz) at white_at and the excess S - W on the grid, floored at zero.

    The excess is read from the spectrum itself, so a part that falls faster than 1/f above a
    corner (a filtered bias line) is counted as it is, not as the K/f of its low-frequency end.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if len(frequency) != len(power) or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a spectrum needs at least three rising frequencies with a power each")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise ValueError("a noise power must be finite and not negative")
    if not frequency[0] <= min(white_at, grid[0]) or not frequency[-1] >= max(white_at, grid[-1]):
        raise ValueError("the spectrum does not cover the ring frequency and the estimate's band")
    logs = np.log(np.maximum(power, np.finfo(float).tiny))
    white = float(np.exp(np.interp(np.log(white_at), np.log(frequency), logs)))
    excess = np.exp(np.interp(np.log(grid), np.log(frequency), logs)) - white
    return white, np.clip(excess, 0, None)


def bias_copies(log, lines, tolerance):
    """Operating point of each bias line and of its copy, {line: (line V, copy V)}, from a noise run's log.

    The log prints them as 'v(LINE) = value' and 'v(LINE_copy) = value'. A line or copy that is
    missing, printed twice or not a number fails, and so does a copy more than tolerance off its
    line, named with the worst offset.
    """
    copies = {}
    for line in lines:
        values = []
        for node in (line, f"{line}_copy"):
            found = re.findall(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
            if len(found) != 1:
                raise ValueError(f"the noise run printed v({node}) {len(found)} times, not once")
            try:
                values.append(float(found[0]))
            except ValueError:
                raise ValueError(f"v({node}) is not a number: {found[0]!r}") from None
            if not np.isfinite(values[-1]):
                raise ValueError(f"v({node}) is not finite")
        copies[line] = tuple(values)
    if not copies:
        raise ValueError("no bias lines to check")
    worst = max(copies, key=lambda name: abs(copies[name][1] - copies[name][0]))
    offset = copies[worst][1] - copies[worst][0]
    if abs(offset) > tolerance:
        raise ValueError(f"the copy of {worst} sits {1e3 * offset:+.2f} mV off its line, more than "
                         f"{1e3 * tolerance:g} mV")
    return copies


# impulse sensitivity from kicks

def matched_shift(reference, kicked):
    """Kicked minus reference crossing time for every reference crossing, paired with the nearest."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if len(reference) < 2 or len(kicked) < 2:
        raise ValueError("too few crossings to pair")
    period = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(kicked, reference), 1, len(kicked) - 1)
    before, after = kicked[index - 1], kicked[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    shift = nearest - reference
    if np.any(np.abs(shift) > 0.25 * period):
        raise ValueError("a kicked crossing lies more than a quarter period from its reference")
    return shift


def kick_response(t, reference, kicked, kick_times, settle_cycles=2.5):
    """Phase of each kick in the cycle (0 to 1) and the time shift it left (s, positive = later).

    Both waveforms are differential and cross zero twice a period. The shift of kick k is the mean
    kicked-minus-reference crossing time in the window from settle_cycles after kick k to the next
    kick, less the same mean in the window before kick k. The phase is taken on the kicked copy,
    from its last rising crossing before the kick.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("at least two kicks at rising times are needed")
    # rising and falling crossings are paired apart, so a slip of half a period cannot hide
    crossings_ref, shift = [], []
    for edge in ("rise", "fall"):
        times = wave.crossings(t, reference, 0.0, edge)
        crossings_ref.append(times)
        shift.append(matched_shift(times, wave.crossings(t, kicked, 0.0, edge)))
    order = np.argsort(np.concatenate(crossings_ref))
    crossings_ref = np.concatenate(crossings_ref)[order]
    shift = np.concatenate(shift)[order]
    rises = wave.crossings(t, kicked, 0.0, "rise")
    period = float(np.median(np.diff(rises)))
    spacing = float(np.min(np.diff(kick_times)))
    if spacing < (settle_cycles + 1) * period:
        raise ValueError("kicks are too close for the phase to settle between them")

    def window_mean(start, stop):
        inside = (crossings_ref > start) & (crossings_ref < stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two crossings between {start:.4e} and {stop:.4e} s")
        return float(np.mean(shift[inside]))

    bounds = list(kick_times) + [kick_times[-1] + spacing]
    phases, shifts = [], []
    for index, kick in enumerate(kick_times):
        first = kick - spacing if index == 0 else kick_times[index - 1]
        before = window_mean(first + settle_cycles * period, kick - 0.05 * period)
        after = window_mean(kick + settle_cycles * period, bounds[index + 1] - 0.05 * period)
        if t[-1] < bounds[index + 1] - 0.05 * period:
            raise ValueError("the run ends before the last kick has settled")
        last_rise = rises[rises <= kick]
        if len(last_rise) == 0:
            raise ValueError("a kick comes before the first rising crossing")
        phases.append(((kick - last_rise[-1]) / period) % 1.0)
        shifts.append(after - before)
    return np.array(phases), np.array(shifts), period


def sensitivity(phases, shifts, charge, period):
    """Phase advance per charge (rad/C) of each kick: h = -2 pi shift / (period q)."""
    charge = _positive(charge, "kick charge")
    period = _positive(period, "period")
    return -2 * np.pi * np.asarray(shifts, dtype=float) / (period * charge)


def _cycle_samples(phases, values):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 4:
        raise ValueError("at least four samples of one length are needed")
    if not np.all(np.isfinite(phases)) or np.any(phases < 0) or np.any(phases >= 1) \
            or not np.all(np.isfinite(values)):
        raise ValueError("phases must lie in [0, 1) and values be finite")
    order = np.argsort(phases)
    if np.any(np.diff(phases[order]) <= 0):
        raise ValueError("two samples share one phase")
    return phases[order], values[order], order


def spans(phases):
    """Phase span each sample stands for: half the way to each neighbour around the cycle.

    The spans sum to one, so sum(spans * values) is the cycle mean of samples placed unevenly.
    """
    phases, _, order = _cycle_samples(phases, np.zeros(len(phases)))
    ahead = np.roll(phases, -1)
    ahead[-1] += 1
    behind = np.roll(phases, 1)
    behind[0] -= 1
    weights = np.empty(len(phases))
    weights[order] = 0.5 * (ahead - behind)
    return weights


def on_grid(phases, values, points=256):
    """Samples at phases in [0, 1), taken as piecewise linear around the cycle, on a uniform grid.

    The mean of the line through the samples is the span-weighted mean of the samples, however
    unevenly they are placed, and the grid holds it for products with other functions of the cycle.
    """
    phases, values, _ = _cycle_samples(phases, values)
    grid = np.arange(points) / points
    return grid, np.interp(grid, phases, values, period=1.0)


def isf_summary(phases, h, charge_swing):
    """rms and dc of the ISF normalised to the node's charge swing, Gamma = h q_max, by span weights.

    Note that the rms is that of the samples, not of the line through them, which would read low
    wherever a peak falls between two samples.
    """
    charge_swing = _positive(charge_swing, "charge swing")
    gamma = np.asarray(h, dtype=float) * charge_swing
    weights = spans(phases)
    _cycle_samples(phases, gamma)
    return float(np.sqrt(np.sum(weights * gamma ** 2))), float(np.sum(weights * gamma))


# DCO phase noise

def dco_time_noise(frequency, ring_hz, white_terms, flicker_terms):
    """S_x (s^2/Hz) of the free ring from white and flicker current noise through the ISF.

    white_terms is the sum over nodes of <h^2 W> (rad^2/s^2 per Hz... in (rad/C)^2 A^2/Hz) and
    flicker_terms the sum of (<h sqrt(K)>)^2 for each group of correlated sources. The phase is
    a random walk, S_phi = (white + flicker / f) / (2 pi f)^2, and S_x = S_phi / (2 pi f_ring)^2.
    Either may be an array over frequency, so a part read from its own spectrum as T(f) is passed
    as white_terms.
    """
    frequency = np.asarray(frequency, dtype=float)
    ring_hz = _positive(ring_hz, "ring frequency")
    phase = (white_terms + flicker_terms / frequency) / (2 * np.pi * frequency) ** 2
    return phase / (2 * np.pi * ring_hz) ** 2


# frequency pushing by the bias lines

def pushing(below_hz, above_hz, shift_v):
    """Ring frequency change per volt (Hz/V) from two rings with one line shifted by -shift_v and +shift_v.

    A pair more than 5% apart was not pushed by a small shift, so it fails.
    """
    below_hz = _positive(below_hz, "frequency below")
    above_hz = _positive(above_hz, "frequency above")
    shift_v = _positive(shift_v, "shift")
    if abs(above_hz - below_hz) > 0.05 * min(above_hz, below_hz):
        raise ValueError(f"{below_hz / 1e9:.4f} and {above_hz / 1e9:.4f} GHz are too far apart for a "
                         f"{1e3 * shift_v:g} mV shift")
    return (above_hz - below_hz) / (2 * shift_v)


def pushing_term(frequency, density, grid):
    """T(f) of dco_time_noise on the grid from the ring's frequency noise density (Hz/sqrt(Hz)).

    The phase then wanders as S_phi = S_f / f^2, so T = (2 pi)^2 S_f.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    grid = np.asarray(grid, dtype=float)
    if len(frequency) != len(power) or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a frequency noise spectrum needs at least three rising frequencies with a density each")
    if not np.all(np.isfinite(power)):
        raise ValueError("a frequency noise density must be finite")
    if frequency[0] > grid[0] or frequency[-1] < grid[-1]:
        raise ValueError("the frequency noise spectrum does not cover the estimate's band")
    logs = np.log(np.maximum(power, np.finfo(float).tiny))
    return (2 * np.pi) ** 2 * np.exp(np.interp(np.log(grid), np.log(frequency), logs))


# loop

def loop_gains(kp_word, ki_word, step_s, lsb_s):
    """Proportional and integral gain per reference cycle, from the filter's gain words in 2^-16.

    The filter turns each word into codes per LSB with the slope of the loaded table entry, so the
    DCO's phase step per code (step_s) cancels, and at the detector LSB it was built for (lsb_s) the
    loop gain is the word itself. Both must still be positive.
    """
    _positive(step_s, "phase step per code")
    _positive(lsb_s, "detector LSB")
    return _positive(kp_word, "proportional gain word") / 2 ** 16, _positive(ki_word, "integral gain word") / 2 ** 16


def open_loop(frequency, proportional, integral, reference_hz, latency=1):
    """L(z) = (g_p + g_i / (1 - 1/z)) z^-latency / (z - 1) at z = exp(j 2 pi f / f_ref)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / _positive(reference_hz, "reference"))
    return (proportional + integral / (1 - 1 / z)) * z ** (-latency) / (z - 1)


def transfers(frequency, proportional, integral, reference_hz, latency=1):
    """|H|^2 (reference and detector to output) and |1 - H|^2 (DCO to output)."""
    gain = open_loop(frequency, proportional, integral, reference_hz, latency)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def bandwidth(proportional, integral, reference_hz, latency=1):
    """Closed-loop -3 dB frequency: the highest frequency below Nyquist where |H|^2 >= 1/2."""
    frequency = np.logspace(3, np.log10(0.5 * reference_hz), 4000)
    closed, _ = transfers(frequency, proportional, integral, reference_hz, latency)
    above = np.nonzero(closed >= 0.5)[0]
    if len(above) == 0:
        raise ValueError("the closed loop never reaches -3 dB in the band")
    last = above[-1]
    if last == len(frequency) - 1:
        raise ValueError("the closed loop stays above -3 dB up to Nyquist")
    return float(np.exp(np.interp(0.5, [closed[last + 1], closed[last]],
                                  [np.log(frequency[last + 1]), np.log(frequency[last])])))


def sampled_white(variance_s2, reference_hz):
    """One-sided S_x (s^2/Hz) of a white time error sampled once a reference cycle."""
    return 2 * variance_s2 / _positive(reference_hz, "reference")


def quantiser_variance(lsb_s, sigma_s, levels=4):
    """Variance of the detector's quantisation error for a Gaussian time error of sigma.

    The detector reports sign and magnitude, so its output is (k + 1/2) LSB for k = 0 .. levels-1 on
    each side, and beyond levels - 1/2 LSB it saturates. The error against the linear gain of one
    LSB per LSB is integrated over the Gaussian; for sigma well below an LSB it tends to LSB^2 / 4,
    well inside the window to LSB^2 / 12.
    """
    lsb_s = _positive(lsb_s, "LSB")
    sigma_s = _positive(sigma_s, "sigma")
    x = np.linspace(-8 * sigma_s, 8 * sigma_s, 20001)
    weight = np.exp(-0.5 * (x / sigma_s) ** 2)
    level = np.clip(np.floor(np.abs(x) / lsb_s), 0, levels - 1) + 0.5
    error = np.sign(x) * level * lsb_s - x
    return float(np.sum(weight * error ** 2) / np.sum(weight))


def sigma_delta_time_noise(frequency, step_s, reference_hz):
    """S_x (s^2/Hz) of a first-order modulator's code error, before the loop.

    The code error is e_n - e_{n-1} with e uniform over one code, and the DCO sums it into phase,
    so the time error is step_s e_n: white, of variance step_s^2 / 12, sampled at the reference.
    """
    frequency = np.asarray(frequency, dtype=float)
    return np.full_like(frequency, sampled_white(_positive(step_s, "step") ** 2 / 12, reference_hz))


def reference_time_noise(frequency, floor_dbc, reference_hz):
    """S_x (s^2/Hz) of a reference with a flat phase noise floor L in dBc/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return np.full_like(frequency, 2 * 10 ** (floor_dbc / 10) / (2 * np.pi * _positive(reference_hz, "reference")) ** 2)


def reference_edge_jitter(floor_dbc, reference_hz):
    """rms time error (s) of each reference edge from a flat phase noise floor L in dBc/Hz.

    The edges are seen once a reference cycle, so the floor folds into the band from 0 to half the
    reference, where S_x = 2 L / (2 pi f_ref)^2, and white edge jitter of sigma has the same S_x.
    """
    if not np.isfinite(floor_dbc):
        raise ValueError(f"the floor must be finite, not {floor_dbc}")
    reference_hz = _positive(reference_hz, "reference")
    density = reference_time_noise(np.array([reference_hz / 4]), floor_dbc, reference_hz)[0]
    return float(np.sqrt(density * reference_hz / 2))


# integration

def rms_time(frequency, spectrum, low, high):
    """rms time error (s) of a one-sided S_x (s^2/Hz) integrated from low to high, log-trapezoidal."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if len(frequency) != len(spectrum) or len(frequency) < 2:
        raise ValueError("frequency and spectrum must be two arrays of one length")
    if np.any(np.diff(frequency) <= 0) or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("frequencies must rise and the spectrum be finite and not negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError("the spectrum does not cover the integration band")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(spectrum[inside], frequency[inside])))


def dbc(spectrum, carrier_hz):
    """L(f) in dBc/Hz of a one-sided S_x at a carrier."""
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.asarray(spectrum, dtype=float) / 2)
