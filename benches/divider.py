"""Feedback divider bench: every N from 8 to 16, each driven by the real CML /2 at its own rate."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import ngspice, wave

ROOT = Path(__file__).resolve().parent.parent

MODULI = range(8, 17)
WORKERS = 3                # ngspice runs side by side, one N and one thread each
SETTLE_S = 4e-9
PERIODS = 4
POINTS = 50
DECK = ROOT / "benches" / "divider.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def program_bits(modulus):
    if modulus == 16:
        return {"b0": 0, "b1": 0, "b2": 0, "b16": 1}
    code = modulus - 8
    return {"b0": code & 1, "b1": (code >> 1) & 1, "b2": (code >> 2) & 1, "b16": 0}


def wrapper(header, netlist, modulus):
    return "\n".join([
        f"* divider bench at one corner, N = {modulus}",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}",
        f".include {ROOT / 'spice' / 'divider.sp'}",
        f".param modulus={modulus} settle={SETTLE_S:g} periods={PERIODS} points={POINTS}",
        f".include {DECK}",
        ".end",
    ]) + "\n"


def measure(folder, modulus, vdd):
    """Count errors and feedback timing of the run of N = modulus in its own folder."""
    data = ngspice.read_wrdata(os.path.join(folder, "divider.txt"))
    time, clock, fb = data[:, 0], data[:, 1], data[:, 2]
    clock_edges = wave.crossings(time, clock, 0.0, "rise")
    fb_rise = wave.crossings(time, fb, vdd / 2, "rise")
    fb_fall = wave.crossings(time, fb, vdd / 2, "fall")
    # The first feedback period still holds the states that the operating point gave the chain, so
    # the count starts at the second feedback edge, and only edges that clock edges enclose count.
    if len(fb_rise) == 0:
        raise ValueError(f"N = {modulus}: no feedback edge")
    fb_rise = fb_rise[1:]
    fb_rise = fb_rise[(fb_rise > SETTLE_S) & (fb_rise < clock_edges[-1])]
    if len(fb_rise) < PERIODS + 1:
        raise ValueError(f"N = {modulus}: only {len(fb_rise)} feedback edges after {SETTLE_S * 1e9:g} ns")
    errors = wave.count_errors(clock_edges, fb_rise, modulus)
    highs = []
    for rise in fb_rise[:-1]:
        later = fb_fall[fb_fall > rise]
        if len(later) == 0:
            raise ValueError(f"N = {modulus}: feedback never falls after {rise * 1e9:.3f} ns")
        highs.append(later[0] - rise)
    clock_period = np.mean(np.diff(clock_edges[clock_edges > SETTLE_S]))
    loop = modulus_loop(time, clock_edges, data[:, 3], data[:, 4]) if program_bits(modulus)["b0"] else None
    return errors, min(highs), np.mean(np.diff(fb_rise)), clock_period, len(fb_rise) - 1, loop


def modulus_loop(time, clock_edges, first_cell, request):
    """Longest delay from the clock edge that starts a first-cell period to its swallow request.

    The request (wb, CML level) falls after the edge has passed the first cell, the converter and the
    second cell's modulus flop; the first cell samples it one output period after that edge.
    """
    settled = time > SETTLE_S
    middle = (np.max(request[settled]) + np.min(request[settled])) / 2
    falls = wave.crossings(time, request, middle, "fall")
    first_rise = wave.crossings(time, first_cell, 0.0, "rise")
    delays = []
    for fall in falls[falls > SETTLE_S]:
        started = first_rise[first_rise < fall]
        if len(started) == 0:
            raise ValueError("a swallow request with no first-cell edge before it")
        launch = clock_edges[clock_edges < started[-1]]
        if len(launch) == 0:
            raise ValueError("a first-cell edge with no clock edge before it")
        delays.append(fall - launch[-1])
    if not delays:
        raise ValueError("no swallow request after start-up")
    return max(delays)


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def run(modulus):
        ngspice.run(wrapper(header, netlist, modulus), folder / f"n{modulus}", "divider")

    # the longest runs first, so that the last one to start is short
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(run, sorted(MODULI, reverse=True)))
    total = 0
    shortest_high = np.inf
    longest_loop = 0.0
    for modulus in MODULI:
        errors, high, fb_period, clock_period, counted, loop = measure(folder / f"n{modulus}", modulus, vdd)
        if loop is not None:
            longest_loop = max(longest_loop, loop)
            ngspice.figure(f"divider_n{modulus}_cell1_loop_ps", loop * 1e12)
        total += errors
        shortest_high = min(shortest_high, high)
        ngspice.figure(f"divider_n{modulus}_errors", errors)
        ngspice.figure(f"divider_n{modulus}_periods_counted", counted)
        ngspice.figure(f"divider_n{modulus}_fb_period_ns", fb_period * 1e9)
        ngspice.figure(f"divider_n{modulus}_clk_period_ps", clock_period * 1e12)
        ngspice.figure(f"divider_n{modulus}_fb_high_ns", high * 1e9)
    ngspice.figure("divider_fb_high_ns_min", shortest_high * 1e9)
    if longest_loop > 0:
        # share of the shortest first-cell period, two output periods at 1.6 GHz
        ngspice.figure("divider_cell1_loop_pct", 100 * longest_loop * 1.6e9 / 2)
    ngspice.figure("count_errors", total)
    ngspice.figure("cpu_minutes", ngspice.cpu_seconds() / 60)


if __name__ == "__main__":
    sys.exit(main())
