"""DCO bias start-up at typical (make bias-startup): the supplies rising through the sequencer's bias
wait to the end of the first band count, against a run at full supplies that starts settled."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import ngspice, wave

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "rufous_sequencer.sv"

RAMP = 0.5e-6
STEP = 8e-12
REF_PERIOD = 10e-9
FIRST_RISE = 2.5e-9
LOGIC_DELAY = 0.2e-9
KICK = 50e-12
REFERENCE_LENGTH = 1.5e-6
REFERENCE_WINDOW = 0.5e-6
TOLERANCE = 0.01

# columns of lines.txt, in the deck's order
LINES = ("vstat", "vsd", "vtail", "vcas", "vpl", "vpc", "ibias", "pg", "vdd", "vdd_cml")
BIAS_LINES = LINES[:8]


def sequencer_cycles(text):
    """Reference cycles of the bias wait, the settling before a gate and the coarse gate."""
    values = {}
    for name in ("STATIC_LINE_TAU_NS", "BIAS_TIME_CONSTANTS", "SETTLE_CYCLES", "COARSE_CYCLES", "REF_PERIOD_NS"):
        found = re.findall(rf"\b(?:parameter|localparam)\s+int\s+{name}\s*=\s*(\d+)\s*[,;)]", text)
        if len(found) != 1:
            raise ValueError(f"the sequencer gives {name} {len(found)} times, not once")
        values[name] = int(found[0])
    if values["REF_PERIOD_NS"] <= 0:
        raise ValueError("the sequencer's reference period is not positive")
    wait = -(-values["BIAS_TIME_CONSTANTS"] * values["STATIC_LINE_TAU_NS"] // values["REF_PERIOD_NS"])
    return wait, values["SETTLE_CYCLES"], values["COARSE_CYCLES"]


def count_times(ramp, wait, settle, coarse, period=REF_PERIOD, first_rise=FIRST_RISE):
    """Release, band load and the first band count's gate after a supply ramp, in seconds.

    The logic leaves reset at the first rising reference edge at or after the ramp's end and runs
    on falling edges. Counting those from the first after the release: the bias wait starts on
    the first and ends on edge wait + 2, band search loads the first band on edge wait + 6 (the
    register bank takes it on the next rising edge), and after the settling cycles the gate
    opens on edge wait + settle + 7 and closes coarse edges later.
    """
    if ramp < 0 or wait < 1 or settle < 0 or coarse < 1:
        raise ValueError("ramp, wait, settling and gate must be a time and counts that can run")
    release = first_rise + period * np.ceil((ramp - first_rise) / period - 1e-9)
    edge = lambda n: release + period / 2 + (n - 1) * period
    return {
        "release": release,
        "band_load": edge(wait + 6) + LOGIC_DELAY,
        "gate_open": edge(wait + settle + 7),
        "gate_close": edge(wait + settle + 7 + coarse),
    }


def line_at(time, values, at):
    """A sampled line's value at one time, interpolated; a time outside the trace raises."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("a line needs two 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise ValueError("the line's samples must be finite and its time increasing")
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at * 1e6:.4f} us lies outside the trace")
    return float(np.interp(at, time, values))


def deviation(time, values, final, at):
    """(value - final) / final at one time: negative while a line is still below its final value."""
    if not np.isfinite(final) or final == 0:
        raise ValueError("a final value must be finite and not 0")
    return (line_at(time, values, at) - final) / final


def settle_time(time, values, final, tolerance=TOLERANCE):
    """First sample time from which the line stays within tolerance of final to the trace's end."""
    if not np.isfinite(final) or final == 0 or not tolerance > 0:
        raise ValueError("a final value must be finite and not 0, and the tolerance positive")
    line_at(time, values, time[0])
    error = np.abs(np.asarray(values, dtype=float) / final - 1.0)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] == len(error) - 1:
        raise ValueError(f"the line ends {error[-1] * 100:.2f}% from its final value")
    return float(time[outside[-1] + 1] if len(outside) else time[0])


def ring_frequency(time, voltage, start, stop):
    """Mean frequency of the ring's rising zero crossings between start and stop."""
    if not stop > start:
        raise ValueError("the window must end after it starts")
    if not time[0] <= start or not time[-1] >= stop:
        raise ValueError(f"the trace does not cover {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    edges = wave.crossings(time, voltage, 0.0, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise ValueError("fewer than three ring edges in the window")
    # a ring that stops or skips inside the window leaves a gap of more than twice its period
    gaps = np.diff(np.r_[start, inside, stop])
    if gaps.max() > 2 * np.median(np.diff(inside)):
        raise ValueError(f"the ring does not run through {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def worst(deviations):
    """Name and value of the largest deviation in magnitude."""
    if not deviations:
        raise ValueError("no deviations")
    name = max(deviations, key=lambda key: abs(deviations[key]))
    return name, deviations[name]


def read_lines(path):
    """The bias lines of a run as (time, {name: values})."""
    data = ngspice.read_wrdata(path)
    if data.shape[1] != 2 * len(LINES):
        raise ValueError(f"{path} has {data.shape[1]} columns, not {2 * len(LINES)}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(LINES)}


def figures(ramp_folder, reference_folder, times):
    """Every figure of the two runs: the lines at the gate's opening against the settled run, the
    static line's 1% settling time and the ring's frequency through the gate."""
    time, lines = read_lines(Path(ramp_folder) / "lines.txt")
    reference_time, reference_lines = read_lines(Path(reference_folder) / "lines.txt")
    tail = reference_time >= reference_time[-1] - REFERENCE_WINDOW
    if np.count_nonzero(tail) < 10:
        raise ValueError("the settled run is too short for its window")
    final = {name: float(np.mean(reference_lines[name][tail])) for name in BIAS_LINES}
    at_gate = {name: deviation(time, lines[name], final[name], times["gate_open"]) for name in BIAS_LINES}
    at_end = {name: deviation(time, lines[name], final[name], time[-1]) for name in BIAS_LINES}

    ring = ngspice.read_wrdata(Path(ramp_folder) / "ring.txt")
    counted = ring_frequency(ring[:, 0], ring[:, 1], times["gate_open"], times["gate_close"])
    reference_ring = ngspice.read_wrdata(Path(reference_folder) / "ring.txt")
    settled = ring_frequency(reference_ring[:, 0], reference_ring[:, 1],
                             reference_ring[-1, 0] - REFERENCE_WINDOW, reference_ring[-1, 0])
    return {
        "final": final,
        "at_gate": at_gate,
        "at_end": at_end,
        "static_settle": settle_time(time, lines["vstat"], final["vstat"]),
        "counted": counted,
        "settled": settled,
    }


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    wait, settle, coarse = sequencer_cycles(SEQUENCER.read_text())
    times = count_times(RAMP, wait, settle, coarse)
    stop = times["gate_close"] + REF_PERIOD / 4
    ramp_deck = ngspice.deck("bias_startup", header, netlist, params={
        "start": 0, "tramp": f"{RAMP:.6g}", "tband": f"{times['band_load']:.6g}", "tkick": f"{RAMP:.6g}",
        "tstep": f"{STEP:.6g}", "tstop": f"{stop:.6g}"})
    reference_deck = ngspice.deck("bias_startup", header, netlist, params={
        "start": 1, "tramp": f"{RAMP:.6g}", "tband": "1p", "tkick": f"{KICK:.6g}",
        "tstep": f"{STEP:.6g}", "tstop": f"{REFERENCE_LENGTH:.6g}"})
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(ngspice.run, ramp_deck, folder / "ramp", "bias_startup"),
                pool.submit(ngspice.run, reference_deck, folder / "settled", "bias_startup")]
        for run in runs:
            run.result()
    result = figures(folder / "ramp", folder / "settled", times)

    print(f"run: supplies 0 to full in {RAMP * 1e6:g} us, reset released at {times['release'] * 1e6:.4f} us, "
          f"bias wait {wait} cycles, band 4 code 256 loaded at {times['band_load'] * 1e6:.4f} us, "
          f"gate {times['gate_open'] * 1e6:.4f} to {times['gate_close'] * 1e6:.4f} us, "
          f"{STEP * 1e12:g} ps steps; final values from the settled run's last "
          f"{REFERENCE_WINDOW * 1e6:g} us")
    for name in BIAS_LINES:
        ngspice.figure(f"{name}_final_v", result["final"][name])
        ngspice.figure(f"{name}_at_gate_pct", result["at_gate"][name] * 100)
        ngspice.figure(f"{name}_at_end_pct", result["at_end"][name] * 100)
    name, value = worst(result["at_gate"])
    print(f"worst line at the gate: {name}")
    ngspice.figure("worst_at_gate_pct", value * 100)
    ngspice.figure("vstat_settled_us", result["static_settle"] * 1e6)
    ngspice.figure("vstat_margin_us", (times["gate_open"] - result["static_settle"]) * 1e6)
    ngspice.figure("ring_counted_ghz", result["counted"] / 1e9)
    ngspice.figure("ring_settled_ghz", result["settled"] / 1e9)
    ngspice.figure("ring_error_pct", (result["counted"] / result["settled"] - 1) * 100)
    ngspice.figure("cpu_s", ngspice.cpu_under(folder))
    if abs(result["at_gate"]["vstat"]) > TOLERANCE:
        raise RuntimeError(f"the static line is {result['at_gate']['vstat'] * 100:.3f}% from its final value "
                           f"when the first band count opens, beyond {TOLERANCE * 100:g}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        sys.exit(1)
