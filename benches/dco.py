#!/usr/bin/env python3
"""DCO bench: tuning curves, band overlap, code margin, fine gain and carry kick."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, wave

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CODES = tuple(range(0, 512, 32)) + (511,)
CARRIES = (127, 255, 383)
DRIFT_TEMPS = (-40, 125)
DRIFT_VDD_CML = (1.71, 1.89)
TARGETS_GHZ = {8: 0.8, 16: 1.6}
CLOCK_EDGE = 40e-12
SETUP = 1.0e-9
STEP_SETTLE = 1.6e-9
WINDOW_PERIODS = 1.6


def stdcells():
    return STDCELLS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def has_cell(netlist, name):
    text = Path(netlist).read_text().lower()
    return f".subckt {name} " in text


def columns(path, count):
    data = ngspice.read_wrdata(path)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def guess_ghz(band, code):
    return 0.5 * 1.22 ** band * (1 + 0.3 * code / 511)


def bench_deck(deck, name, header, netlist, folder, params, corner=None):
    """Top deck for a bench deck of benches/: the corner's models, the cells and the parameters."""
    header_text = Path(header).read_text()
    for key, value in (corner or {}).items():
        pattern = r"^\.temp .*$" if key == "temp" else rf"^\.param {key}=.*$"
        line = f".temp {value:g}" if key == "temp" else f".param {key}={value:g}"
        header_text, count = re.subn(pattern, line, header_text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{header}: no single line to set {key}")
    local = folder / f"{name}_header.spice"
    local.write_text(header_text)
    words = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    return "\n".join([
        f"* {name}",
        f".include {local}",
        f".include {netlist}",
        f".include {stdcells()}",
        f".include {ROOT / 'spice' / 'dco.sp'}",
        f".include {ROOT / 'benches' / deck}",
        f".param {words}" if words else "",
        ".end",
    ])


def bits(band, code):
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    values.update({f"code{bit}": (code >> bit) & 1 for bit in range(9)})
    return values


def slot_frequencies(t, out, starts, slot, settle):
    """Output frequency in each slot from the half periods after settle, rising and falling crossings."""
    crossings = np.sort(np.concatenate([wave.crossings(t, out, 0.0, "rise"), wave.crossings(t, out, 0.0, "fall")]))
    freqs = []
    for start in starts:
        inside = crossings[(crossings >= start + settle) & (crossings <= start + slot)]
        if len(inside) < 4:
            raise ValueError(f"slot at {start:.3e} s: fewer than three half periods after settling")
        freqs.append(0.5 / ((inside[-1] - inside[0]) / (len(inside) - 1)))
    return freqs


def divides_cleanly(t, ring, divided, starts, slot, settle):
    """For each slot, whether the /2 output has one crossing for every two ring crossings, within one."""
    result = []
    for start in starts:
        window = (t >= start + settle) & (t <= start + slot)
        ring_count = sum(len(wave.crossings(t[window], ring[window], 0.0, edge)) for edge in ("rise", "fall"))
        div_count = sum(len(wave.crossings(t[window], divided[window], 0.0, edge)) for edge in ("rise", "fall"))
        if ring_count < 4:
            raise ValueError(f"slot at {start:.3e} s: fewer than four ring crossings after settling")
        result.append(abs(div_count - ring_count / 2) <= 1)
    return result


def sweep(header, netlist, folder):
    """Each band on its own transient, the register bank stepping through CODES a slot each.

    The output frequency is half the ring's, read at the buffer output that drives the /2. Slots
    where the /2 does not give exactly one output edge for every two ring edges are listed.
    """
    curve, unclean = {}, []
    for band in range(8):
        # slots sized for a corner 30% slower than the guess. Steps longer than 10 ps lose the
        # replica's npn at the ring's start at fast (timestep too small in band 1).
        slot = STEP_SETTLE + WINDOW_PERIODS / (0.7 * guess_ghz(band, 0) * 1e9)
        first = 0.3e-9 + slot
        step = float(np.clip(1 / (50 * 2 * guess_ghz(band, 511) * 1e9), 2.5e-12, 10e-12))
        name = f"dco_band_{band}"
        params = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
                  "first": first, "slot": slot, "tstep": step, "tstop": first + len(CODES) * slot}
        ngspice.run(bench_deck("dco_band.sp", name, header, netlist, folder, params), folder, name)
        data = folder / "band.txt"
        target = folder / f"band_{band}.txt"
        data.replace(target)
        t, (ring, divided) = columns(target, 2)
        starts = first + slot * np.arange(len(CODES))
        freqs = slot_frequencies(t, ring, starts, slot, STEP_SETTLE)
        clean = divides_cleanly(t, ring, divided, starts, slot, STEP_SETTLE)
        for code, freq, ok in zip(CODES, freqs, clean):
            curve[(band, code)] = 0.5 * freq / 1e9
            if not ok:
                unclean.append((band, code))
    return curve, unclean


def point_ghz(header, netlist, folder, band, code, tag, corner=None):
    """/2 output frequency at one band and code, from a transient that starts at that code."""
    first = 0.1e-9
    settle = 4e-9
    span = 2.2 / (0.7 * guess_ghz(band, code) * 1e9)
    params = {**bits(band, code), "tstop": settle + span, "tsave": settle,
              "tstep": float(np.clip(1 / (50 * 2 * guess_ghz(band, code) * 1e9), 2.5e-12, 8e-12))}
    name = f"dco_point_{tag}"
    ngspice.run(bench_deck("dco_point.sp", name, header, netlist, folder, params, corner), folder, name)
    target = folder / f"point_{tag}.txt"
    (folder / "point.txt").replace(target)
    t, (ring, _) = columns(target, 2)
    return 0.5 * slot_frequencies(t, ring, [settle - first], span + first, first)[0] / 1e9


def dac_current(header, netlist, folder, code):
    name = f"dco_dac_{code}"
    values = {f"code{bit}": (code >> bit) & 1 for bit in range(9)}
    output = ngspice.run(bench_deck("dco_dac.sp", name, header, netlist, folder, values), folder, name)
    found = re.search(r"^itail\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise ValueError(f"{name}: no tail current printed")
    return float(found.group(1))


def carry_steps_lsb(currents):
    """DAC step at each major carry in LSB, the LSB being the mean step from code 0 to 511."""
    lsb = (currents[511] - currents[0]) / 511
    if not lsb > 0:
        raise ValueError("DAC current does not rise from code 0 to 511")
    return {code: (currents[code + 1] - currents[code]) / lsb for code in CARRIES}


def drift_codes(nominal, shifted, kdco_ppm):
    """Code moves that hold the lock frequency at each shifted condition: the lowest and highest."""
    if kdco_ppm <= 0:
        raise ValueError("fine gain must be positive")
    moves = [-(freq / nominal - 1) * 1e6 / kdco_ppm for freq in shifted]
    return min(moves), max(moves)


def lock_point(curve, target):
    """Band whose mid-code frequency is nearest the target, and the interpolated code there.

    Code and slope are None when the target lies outside that band, so no margin is made up.
    """
    band = min(range(8), key=lambda b: abs(np.interp(256, CODES, [curve[(b, c)] for c in CODES]) - target))
    freqs = np.array([curve[(band, code)] for code in CODES])
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"band {band} does not rise with code: {freqs}")
    if not freqs[0] <= target <= freqs[-1]:
        return band, None, None
    code = float(np.interp(target, freqs, CODES))
    segment = int(np.clip(np.searchsorted(CODES, code) - 1, 0, len(CODES) - 2))
    lo, hi = CODES[segment], CODES[segment + 1]
    slope = (curve[(band, hi)] - curve[(band, lo)]) / (hi - lo)
    return band, code, 1e6 * slope / target


def carry(header, netlist, folder, band):
    """Code 255 to 256 at one clock edge and back at the next, against copies held at 255 and 256."""
    # the first step waits for the ring to start at the slow corner
    first, period = 1e-9, 4e-9
    edges = [first + period, first + 2 * period, first + 3 * period]
    params = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
              "first": first, "period": period, "setup": SETUP, "edge": CLOCK_EDGE,
              "tstep": min(6e-12, 1 / (50 * 2 * guess_ghz(band, 256) * 1e9)), "tstop": first + 4 * period}
    ngspice.run(bench_deck("dco_carry.sp", "dco_carry", header, netlist, folder, params), folder, "dco_carry")
    t, outs = columns(folder / "carry.txt", 3)
    phase = {}
    for tag, out in zip("abc", outs):
        rises = wave.crossings(t, out, 0.0, "rise")
        rises = rises[rises > 2e-9]
        phase[tag] = (rises, np.arange(len(rises), dtype=float))
    return edges, phase


def carry_kick_ps(edges, phase):
    """Phase kick of each step against an ideal step at its clock edge, in ps of output time.

    phi(t) is the output phase in cycles, interpolated between rising edges. Copy a steps from 255
    to 256 at e1 and back at e2; copies b and c hold 255 and 256. An ideal step gives a - b a phase
    that grows by (f256 - f255)(t - e1) until e2 and then stays. The kick of the up step is the
    departure from that at e2, and of the down step the change of a - b from e2 to e3.
    """
    e1, e2, e3 = edges

    def phi(tag, time):
        rises, count = phase[tag]
        if not rises[0] < time < rises[-1]:
            raise ValueError(f"copy {tag} has no edges around {time:.3e} s")
        return float(np.interp(time, rises, count))

    def freq(tag):
        return (phi(tag, e3) - phi(tag, e1)) / (e3 - e1)

    f255, f256 = freq("b"), freq("c")
    gap = {time: phi("a", time) - phi("b", time) for time in (e1, e2, e3)}
    up = (gap[e2] - gap[e1] - (f256 - f255) * (e2 - e1)) / f256
    down = (gap[e3] - gap[e2]) / f255
    return 1e12 * up, 1e12 * down, f255, f256


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    for cell in ("dco_stage", "dco_dac", "dco_replica", "cml_divide2", "cml_to_cmos"):
        if not has_cell(netlist, cell):
            raise RuntimeError(f"{cell} is not in {netlist}")

    # tuning curves
    curve, unclean = sweep(header, netlist, folder)
    if unclean:
        low = max(curve[point] for point in unclean)
        print(f"/2 not dividing cleanly at {len(unclean)} points, up to {low:.4f} GHz: "
              + " ".join(f"{band}/{code}" for band, code in unclean), flush=True)
    clean = [value for point, value in curve.items() if point not in unclean]
    ngspice.figure("dco_div2_clean_min_ghz", min(clean))
    with open(folder / "dco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "out_ghz"])
        for (band, code), value in sorted(curve.items()):
            writer.writerow([band, code, f"{value:.6f}"])
    ngspice.figure("out_min_ghz", curve[(0, 0)])
    ngspice.figure("out_max_ghz", curve[(7, 511)])
    for band in range(7):
        overlap = wave.band_overlap_pct(curve[(band, 0)], curve[(band, 511)],
                                        curve[(band + 1, 0)], curve[(band + 1, 511)])
        ngspice.figure("band_overlap_pct", overlap)

    # lock points and fine gain
    locks = {}
    for n, target in TARGETS_GHZ.items():
        band, code, kdco = lock_point(curve, target)
        locks[n] = (band, code, kdco)
        if code is None:
            print(f"lock point N = {n}: {target} GHz lies outside band {band}, so no code locks it", flush=True)
            continue
        print(f"lock point N = {n}: band {band}, code {code:.1f}", flush=True)
        ngspice.figure(f"dco_kdco_ppm_{'0g8' if n == 8 else '1g6'}", kdco)
    margins = {n: None if code is None else min(code, 511 - code) for n, (_, code, _) in locks.items()}
    if None in margins.values():
        print("code_margin not printed: a lock point lies outside the band that the search picks", flush=True)
    else:
        ngspice.figure("code_margin", min(margins.values()))

    # DAC step at the major carries
    currents = {code: dac_current(header, netlist, folder, code)
                for code in sorted({0, 511, *CARRIES, *(code + 1 for code in CARRIES)})}
    for code, step in carry_steps_lsb(currents).items():
        print(f"dac step {code} to {code + 1}: {step:.3f} LSB", flush=True)
        ngspice.figure("dco_dac_carry_step_lsb", step)

    # drift of each lock point's band and code over temperature and vdd_cml, at this corner's process
    if None not in margins.values():
        reserves = []
        for n, (band, code, kdco) in locks.items():
            code = int(round(code))
            nominal = point_ghz(header, netlist, folder, band, code, f"n{n}")
            shifted = []
            for temp in DRIFT_TEMPS:
                for vdd_cml in DRIFT_VDD_CML:
                    tag = f"n{n}_{temp}_{vdd_cml:g}"
                    freq = point_ghz(header, netlist, folder, band, code, tag, {"temp": temp, "vdd_cml": vdd_cml})
                    print(f"drift N = {n}: band {band} code {code} at {temp} C, vdd_cml {vdd_cml} V: "
                          f"{freq:.5f} GHz against {nominal:.5f}", flush=True)
                    shifted.append(freq)
            low, high = drift_codes(nominal, shifted, kdco)
            span = high - low
            ngspice.figure("dco_drift_codes", span)
            reserves.append(margins[n] - span)
        ngspice.figure("drift_reserve_codes", min(reserves))
    else:
        print("drift_reserve_codes not printed: a lock point has no code", flush=True)

    # carry kick at the N = 16 band
    edges, phase = carry(header, netlist, folder, locks[16][0])
    up, down, f255, f256 = carry_kick_ps(edges, phase)
    print(f"carry step band {locks[16][0]}: 255 at {f255 / 1e9:.5f} GHz, 256 at {f256 / 1e9:.5f} GHz, "
          f"kick up {up:.3f} ps, down {down:.3f} ps", flush=True)
    ngspice.figure("dco_carry_step_ppm", 1e6 * (f256 / f255 - 1))
    ngspice.figure("carry_kick_ps", max(abs(up), abs(down)))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
