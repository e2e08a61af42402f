"""pd_gain: 2g at every keeper code, then the thresholds and the saturated resolve time at the code that
calibration would pick (2g = tau / 8 ps)."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import ngspice, wave

DECK = Path(__file__).with_name("pd_gain.sp")
LSB = 8e-12
CODES = range(16)
WORKERS = 2
OUTPUTS = ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"]

# runs: a short sweep for 2g at every code, the threshold sweep, and saturation at a 100 MHz period
GAIN_RUN = {"first": 1e-9, "period": 4e-9, "tstart": -12e-12, "tstep": 6e-12, "cycles": 5}
STEP_RUN = {"first": 1e-9, "period": 4e-9, "tstart": -30e-12, "tstep": 1e-12, "cycles": 61}
SATURATION_RUN = {"period": 10e-9, "tstart": -2e-9, "tstep": 1e-9, "cycles": 5, "first": 3e-9}

# fine threshold runs: a short sweep across each threshold that the 1 ps sweep found
FINE_STEP = 0.1e-12
FINE_SPAN = 0.7e-12


def set_params(text, values):
    """The deck with the named values written into its .param lines; an unknown name raises."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(\s{re.escape(name)}=)(\S+)")
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise ValueError(f"the deck has {len(hits)} .param entries for {name}, not one")
        lines[hits[0]] = pattern.sub(lambda found: f"{found.group(1)}{value:.6g}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def per_cycle(times, first, period, count, what):
    """One edge a cycle: the first edge from a quarter period before each reference edge."""
    times = np.asarray(times, dtype=float)
    # the late outputs of the top codes at slow come up to 2 ns after ref, half of the 4 ns period
    starts = first - 0.25 * period + period * np.arange(count)
    index = np.searchsorted(times, starts)
    if np.any(index >= len(times)):
        raise ValueError(f"{what} has no edge in some cycle")
    picked = times[index]
    if np.any(picked >= starts + period):
        raise ValueError(f"{what} misses a cycle")
    return picked


def gain2(inputs, ya, yb):
    """2g: the slope of the output difference ya - yb against the input time."""
    inputs = np.asarray(inputs, dtype=float)
    difference = np.asarray(ya, dtype=float) - np.asarray(yb, dtype=float)
    if inputs.shape != difference.shape or len(inputs) < 3:
        raise ValueError("2g needs three or more inputs with one output difference each")
    if not np.all(np.isfinite(difference)):
        raise ValueError("an output difference is not finite")
    return float(np.polyfit(inputs, difference, 1)[0])


def choose_code(gains, tau):
    """The code whose 2g lies nearest tau / LSB (by ratio), and the codes left below and above it."""
    codes = sorted(gains)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise ValueError("2g is needed at every code from 0 up")
    values = np.array([gains[code] for code in codes])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("2g must be positive and finite at every code")
    target = tau / LSB
    code = int(np.argmin(np.abs(np.log(values / target))))
    return code, code, codes[-1] - code


def largest_gain_step(gains):
    """The largest ratio between the 2g of neighbouring codes, as a fraction (0.1 for 10%)."""
    values = np.array([gains[code] for code in sorted(gains)])
    ratios = values[1:] / values[:-1]
    return float(np.max(np.abs(ratios - 1)))


def steps(up, dn):
    """Input steps between neighbouring thresholds: three on the up side, then three on the down side."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != (4,) or dn.shape != (4,):
        raise ValueError("steps need four up and four down thresholds")
    return np.concatenate([np.diff(up), -np.diff(dn)])


def fine_run(threshold, step=FINE_STEP, span=FINE_SPAN):
    """Threshold run values for a sweep from span before a coarse threshold to span after it."""
    if not (np.isfinite(threshold) and step > 0 and span >= step):
        raise ValueError("a fine run needs a finite threshold and a step no larger than its span")
    cycles = int(round(2 * span / step)) + 1
    return {**STEP_RUN, "tstart": threshold - span, "tstep": step, "cycles": cycles}


def output_difference(inputs, ya, yb, threshold):
    """ya - yb at one input time, interpolated between the cycles either side of it."""
    inputs = np.asarray(inputs, dtype=float)
    difference = np.asarray(ya, dtype=float) - np.asarray(yb, dtype=float)
    if inputs.shape != difference.shape or len(inputs) < 2 or np.any(np.diff(inputs) <= 0):
        raise ValueError("the output difference needs increasing inputs with one difference each")
    if not inputs[0] <= threshold <= inputs[-1]:
        raise ValueError("the threshold lies outside the sweep")
    return float(np.interp(threshold, inputs, difference))


def run(header, netlist, folder, code, values):
    text = DECK.read_text()
    deck = f"* pd_gain run at code {code}\n.include {header}\n.include {netlist}\n" + set_params(
        text, {"code": code, **values})
    ngspice.run(deck, folder, "pd_gain")
    data = ngspice.read_wrdata(folder / "pd_gain.txt")
    t = data[:, 0]
    first, period, count = values["first"], values["period"], values["cycles"]
    edges = {}
    for column, name in ((1, "ref"), (3, "fb"), (5, "ya"), (7, "yb"), (9, "yb0"), (11, "yb3")):
        edges[name] = per_cycle(wave.crossings(t, data[:, column], 0.6), first, period, count, name)
    inputs = values["tstart"] + values["tstep"] * np.arange(count)
    later = np.maximum(edges["ref"], edges["fb"])
    resolve = float(np.max(np.maximum(edges["ya"], edges["yb"]) - later))
    tau = float(np.mean(edges["yb3"] - edges["yb0"])) / 3
    for column, name in ((29, "yb1"), (31, "yb2")):
        edges[name] = per_cycle(wave.crossings(t, data[:, column], 0.6), first, period, count, name)
    taps = [float(np.mean(edges[f"yb{k + 1}"] - edges[f"yb{k}"])) for k in range(3)]
    # each output read just before the next compare
    sample_times = edges["ref"] + 0.9 * period
    states = {name: (np.interp(sample_times, t, data[:, 13 + 2 * k]) > 0.6).astype(int)
              for k, name in enumerate(OUTPUTS)}
    return {"inputs": inputs, "ya": edges["ya"], "yb": edges["yb"], "tau": tau, "taps": taps,
            "resolve": resolve, "states": states}


def main():
    parser = argparse.ArgumentParser(description="pd_gain bench")
    parser.add_argument("--fine-step", type=float, default=FINE_STEP * 1e12,
                        help="step of the fine threshold runs in ps, 0 for the 1 ps sweep alone")
    fine_step = parser.parse_args().fine_step * 1e-12
    os.environ.setdefault("ROOT", str(Path.cwd()))
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(CODES, pool.map(
            lambda code: run(header, netlist, folder / f"gain{code}", code, GAIN_RUN), CODES)))
    gains = {code: gain2(r["inputs"], r["ya"], r["yb"]) for code, r in results.items()}
    tau = float(np.mean([r["tau"] for r in results.values()]))
    for code in CODES:
        print(f"code {code}: 2g {gains[code]:.2f}, tau {results[code]['tau'] * 1e12:.1f} ps, "
              f"resolve {results[code]['resolve'] * 1e12:.0f} ps", flush=True)
    code, low, high = choose_code(gains, tau)
    print(f"tau / 8 ps = {tau / LSB:.2f}: code {code}, {low} codes below and {high} above", flush=True)

    with ThreadPoolExecutor(WORKERS) as pool:
        sweep, saturated = pool.map(lambda args: run(header, netlist, folder / args[0], code, args[1]),
                                    [("steps", STEP_RUN), ("saturation", SATURATION_RUN)])
    up = [wave.flip(sweep["states"][f"up{k}"], sweep["inputs"]) for k in range(4)]
    dn = [wave.flip(sweep["states"][f"dn{k}"], sweep["inputs"]) for k in range(4)]
    if not np.all(np.isfinite(up + dn)):
        raise ValueError(f"at code {code} some threshold lies outside the sweep")
    print(f"code {code}, 1 ps sweep: up {' '.join(f'{x * 1e12:+.1f}' for x in up)} ps, "
          f"dn {' '.join(f'{x * 1e12:+.1f}' for x in dn)} ps", flush=True)
    differences = [output_difference(sweep["inputs"], sweep["ya"], sweep["yb"], x) * 1e12 for x in up + dn]
    print(f"tap delays {' '.join(f'{x * 1e12:.2f}' for x in sweep['taps'])} ps, output difference at the "
          f"thresholds {' '.join(f'{x:.1f}' for x in differences)} ps", flush=True)

    if fine_step > 0:
        names = [f"up{k}" for k in range(4)] + [f"dn{k}" for k in range(4)]
        with ThreadPoolExecutor(WORKERS) as pool:
            fine = list(pool.map(
                lambda item: run(header, netlist, folder / f"fine_{item[0]}", code, fine_run(item[1], fine_step)),
                zip(names, up + dn)))
        refined = [wave.flip(r["states"][name], r["inputs"]) for name, r in zip(names, fine)]
        if not np.all(np.isfinite(refined)):
            missed = [name for name, x in zip(names, refined) if not np.isfinite(x)]
            raise ValueError(f"at code {code} the fine runs saw no flip of {', '.join(missed)}")
        up, dn = refined[:4], refined[4:]
    found = steps(up, dn)
    print(f"code {code}: up {' '.join(f'{x * 1e12:+.2f}' for x in up)} ps, "
          f"dn {' '.join(f'{x * 1e12:+.2f}' for x in dn)} ps, "
          f"steps {' '.join(f'{x * 1e12:.2f}' for x in found)} ps", flush=True)

    ngspice.figure("best_code", code)
    ngspice.figure("codes_below", low)
    ngspice.figure("codes_above", high)
    ngspice.figure("gain2", gains[code])
    ngspice.figure("gain_step_max_pct", largest_gain_step(gains) * 100)
    ngspice.figure("tau_ps", tau * 1e12)
    ngspice.figure("lsb_mean_ps", np.mean(found) * 1e12)
    ngspice.figure("lsb_min_ps", np.min(found) * 1e12)
    ngspice.figure("lsb_max_ps", np.max(found) * 1e12)
    ngspice.figure("offset_ps", max(abs(up[0]), abs(dn[0])) * 1e12)
    ngspice.figure("resolve_ps", max(r["resolve"] for r in results.values()) * 1e12)
    ngspice.figure("resolve_saturated_ps", saturated["resolve"] * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
