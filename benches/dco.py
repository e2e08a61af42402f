#!/usr/bin/env python3
"""DCO bench: band ends and overlap, lock points and code margin, drift, DAC carries and carry kick."""

import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import ngspice, wave

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CODES = (0, 256, 511)
LOCK_SPAN = 16
CARRIES = (127, 255, 383)
DRIFT_TEMPS = (-40, 125)
DRIFT_VDD_CML = (1.71, 1.89)
TARGETS_GHZ = {8: 0.8, 16: 1.6}
CLOCK_EDGE = 40e-12
SETUP = 1.0e-9
START = 3.0e-9
WINDOW_PERIODS = 1.5
# the slow corner runs at 0.61 to 0.74 of the guess, band by band
SLOW = 0.55
DIVISION_TOLERANCE = 0.05
WORKERS = 2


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
        f".include {ROOT / 'benches' / 'dco_held.sp'}",
        f".include {ROOT / 'benches' / deck}",
        f".param {words}" if words else "",
        ".end",
    ])


def bits(band, code):
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    values.update({f"code{bit}": (code >> bit) & 1 for bit in range(9)})
    return values


def half_period(t, v, start, stop):
    """Mean half period between start and stop over an even number of half periods, so duty does not bias it."""
    crossings = np.sort(np.concatenate([wave.crossings(t, v, 0.0, "rise"), wave.crossings(t, v, 0.0, "fall")]))
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    count = len(inside) - 1 - (len(inside) - 1) % 2
    if count < 2:
        raise ValueError(f"fewer than two whole half periods between {start:.3e} and {stop:.3e} s")
    return (inside[count] - inside[0]) / count


def division_ratio(t, ring, divided, start, stop):
    """Ring frequency over the /2 output's frequency between start and stop: 2 for a /2 that divides."""
    return half_period(t, divided, start, stop) / half_period(t, ring, start, stop)


def check_division(ratio, where):
    if not abs(ratio - 2) <= DIVISION_TOLERANCE * 2:
        raise ValueError(f"the /2 divides by {ratio:.3f} instead of 2 at {where}")


def window(band, code):
    """Start and stop of the reading, for a corner SLOW times the guess.

    A ring that holds its code from the operating point on is within 0.02% of its settled frequency
    after START at slow, in band 0 and band 7 (2 ns is enough at typical), and is then read for
    WINDOW_PERIODS output periods.
    """
    return START, START + WINDOW_PERIODS / (SLOW * guess_ghz(band, code) * 1e9)


def band_run(header, netlist, folder, band, codes, tag):
    """Three copies at one band, each holding its own code: the /2 output frequency (GHz) of each.

    The ring runs at twice the output frequency and is read at the buffer output that drives the /2.
    The /2 must divide by 2 in the window, or the bench fails.
    """
    start, stop = window(band, min(codes))
    # steps longer than 10 ps lose the replica's npn at the ring's start at fast (timestep too small in band 1)
    step = float(np.clip(1 / (50 * 2 * guess_ghz(band, max(codes)) * 1e9), 2.5e-12, 10e-12))
    name = f"dco_{tag}"
    params = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
              "codea": codes[0], "codeb": codes[1], "codec": codes[2],
              "tstep": step, "tstop": stop, "tsave": start - 0.5e-9}
    # each run in a folder of its own, because the deck's output file has one name
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(bench_deck("dco_band.sp", name, header, netlist, folder, params), folder, name)
    target = folder / f"{tag}.txt"
    (folder / "band.txt").replace(target)
    t, outs = columns(target, 6)
    freqs = {}
    for code, ring, divided in zip(codes, outs[0::2], outs[1::2]):
        check_division(division_ratio(t, ring, divided, start, stop), f"band {band}, code {code}")
        freqs[code] = 0.25 / half_period(t, ring, start, stop) / 1e9
    return freqs


def sweep(header, netlist, folder, pool):
    """Each band at codes 0, 256 and 511: the band ends and the code that band search reads."""
    runs = pool.map(lambda band: band_run(header, netlist, folder, band, CODES, f"band_{band}"), range(8))
    return {(band, code): value for band, freqs in enumerate(runs) for code, value in freqs.items()}


def band_search(curve, target):
    """Band whose code-256 frequency is nearest the target, as band search picks it."""
    return min(range(8), key=lambda band: abs(curve[(band, 256)] - target))


def code_estimate(freqs, target):
    """Code at which the band reaches the target, from a quadratic in frequency through its readings.

    None when the target lies outside the readings' range, so no margin is made up.
    """
    codes = sorted(freqs)
    values = np.array([freqs[code] for code in codes])
    if len(codes) < 3 or np.any(np.diff(values) <= 0):
        raise ValueError(f"the band does not rise with code: {dict(zip(codes, values))}")
    if not values[0] <= target <= values[-1]:
        return None
    fit = np.polyfit(values, codes, 2)
    return float(np.clip(np.polyval(fit, target), codes[0], codes[-1]))


def lock_code(freqs, target):
    """Code of the target inside a lock deck's three readings, and the fine gain in ppm of the target a code.

    The code is None when the target lies outside the readings, so the deck must move.
    """
    codes = sorted(freqs)
    values = np.array([freqs[code] for code in codes])
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"the band does not rise with code: {dict(zip(codes, values))}")
    kdco = 1e6 * (values[-1] - values[0]) / (codes[-1] - codes[0]) / target
    if not values[0] <= target <= values[-1]:
        return None, kdco
    return float(np.interp(target, values, codes)), kdco


def lock_point(header, netlist, folder, curve, n, target):
    """Band, code and fine gain of a lock point, the code read on codes 16 apart around the estimate."""
    band = band_search(curve, target)
    code = code_estimate({code: curve[(band, code)] for code in CODES}, target)
    if code is None:
        return band, None, None, {}
    readings = {}
    for attempt in range(3):
        centre = int(np.clip(round(code), LOCK_SPAN, 511 - LOCK_SPAN))
        codes = (centre - LOCK_SPAN, centre, centre + LOCK_SPAN)
        freqs = band_run(header, netlist, folder, band, codes, f"lock_n{n}_{attempt}")
        readings.update({(band, read): value for read, value in freqs.items()})
        found, kdco = lock_code(freqs, target)
        if found is not None:
            return band, found, kdco, readings
        ends = (0, 511)
        if (target < freqs[codes[0]] and codes[0] in ends) or (target > freqs[codes[-1]] and codes[-1] in ends):
            return band, None, None, readings
        code = centre + (target - freqs[centre]) * 1e6 / (kdco * target)
    raise ValueError(f"lock point N = {n}: the code search in band {band} did not settle in three runs")


def point_ghz(header, netlist, folder, band, code, tag, corner=None):
    """/2 output frequency at one band and code, held from the operating point on."""
    start, stop = window(band, code)
    params = {**bits(band, code), "tstop": stop, "tsave": start - 0.5e-9,
              "tstep": float(np.clip(1 / (50 * 2 * guess_ghz(band, code) * 1e9), 2.5e-12, 8e-12))}
    name = f"dco_point_{tag}"
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(bench_deck("dco_point.sp", name, header, netlist, folder, params, corner), folder, name)
    target = folder / f"point_{tag}.txt"
    (folder / "point.txt").replace(target)
    t, (ring, divided) = columns(target, 2)
    check_division(division_ratio(t, ring, divided, start, stop), f"band {band}, code {code} ({tag})")
    return 0.25 / half_period(t, ring, start, stop) / 1e9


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


def carry(header, netlist, folder, band):
    """Code 255 to 256 at one clock edge and back at the next, against copies held at 255 and 256."""
    # the first step waits for the ring to start at the slow corner; the run ends an output period after e3
    first, period = 1e-9, 4e-9
    edges = [first + period, first + 2 * period, first + 3 * period]
    params = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
              "first": first, "period": period, "setup": SETUP, "edge": CLOCK_EDGE,
              "tstep": min(6e-12, 1 / (50 * 2 * guess_ghz(band, 256) * 1e9)),
              "tstop": edges[-1] + 1 / (SLOW * guess_ghz(band, 256) * 1e9)}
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
    # runs side by side; a failed run cancels those still waiting
    pool = ThreadPoolExecutor(WORKERS)
    try:
        measure_all(header, netlist, folder, pool)
    finally:
        pool.shutdown(cancel_futures=True)
    ngspice.figure("cpu_minutes", ngspice.cpu_seconds() / 60)


def measure_all(header, netlist, folder, pool):
    # band ends and band search's code
    curve = sweep(header, netlist, folder, pool)
    ngspice.figure("out_min_ghz", curve[(0, 0)])
    ngspice.figure("out_max_ghz", curve[(7, 511)])
    for band in range(7):
        overlap = wave.band_overlap_pct(curve[(band, 0)], curve[(band, 511)],
                                        curve[(band + 1, 0)], curve[(band + 1, 511)])
        ngspice.figure("band_overlap_pct", overlap)

    # lock points and fine gain, with the carry kick in the N = 16 band beside them
    carry_run = pool.submit(carry, header, netlist, folder, band_search(curve, TARGETS_GHZ[16]))
    lock_runs = {n: pool.submit(lock_point, header, netlist, folder, curve, n, target)
                 for n, target in TARGETS_GHZ.items()}
    locks = {}
    for n, run in lock_runs.items():
        band, code, kdco, readings = run.result()
        curve.update(readings)
        locks[n] = (band, code, kdco)
        if code is None:
            print(f"lock point N = {n}: {TARGETS_GHZ[n]} GHz lies outside band {band}, so no code locks it", flush=True)
            continue
        print(f"lock point N = {n}: band {band}, code {code:.1f}", flush=True)
        ngspice.figure(f"dco_kdco_ppm_{'0g8' if n == 8 else '1g6'}", kdco)
    with open(folder / "dco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "out_ghz"])
        for (band, code), value in sorted(curve.items()):
            writer.writerow([band, code, f"{value:.6f}"])
    margins = {n: None if code is None else min(code, 511 - code) for n, (_, code, _) in locks.items()}
    if None in margins.values():
        print("code_margin not printed: a lock point lies outside the band that band search picks", flush=True)
    else:
        ngspice.figure("code_margin", min(margins.values()))

    # DAC step at the major carries
    codes = sorted({0, 511, *CARRIES, *(code + 1 for code in CARRIES)})
    currents = dict(zip(codes, pool.map(lambda code: dac_current(header, netlist, folder, code), codes)))
    for code, step in carry_steps_lsb(currents).items():
        print(f"dac step {code} to {code + 1}: {step:.3f} LSB", flush=True)
        ngspice.figure("dco_dac_carry_step_lsb", step)

    # drift of each lock point's band and code over temperature and vdd_cml, at this corner's process
    if None not in margins.values():
        conditions = [(None, None)] + [(temp, vdd_cml) for temp in DRIFT_TEMPS for vdd_cml in DRIFT_VDD_CML]

        def drift_point(job):
            n, (temp, vdd_cml) = job
            band, code, _ = locks[n]
            if temp is None:
                return point_ghz(header, netlist, folder, band, int(round(code)), f"n{n}")
            return point_ghz(header, netlist, folder, band, int(round(code)), f"n{n}_{temp}_{vdd_cml:g}",
                             {"temp": temp, "vdd_cml": vdd_cml})

        jobs = [(n, condition) for n in locks for condition in conditions]
        points = dict(zip(jobs, pool.map(drift_point, jobs)))
        reserves = []
        for n, (band, code, kdco) in locks.items():
            nominal = points[(n, conditions[0])]
            shifted = []
            for temp, vdd_cml in conditions[1:]:
                freq = points[(n, (temp, vdd_cml))]
                print(f"drift N = {n}: band {band} code {round(code)} at {temp} C, vdd_cml {vdd_cml} V: "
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
    edges, phase = carry_run.result()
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
