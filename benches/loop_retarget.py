"""Divider restart on the whole analog top (benches/loop_retarget.sp), run by `make retarget-run`:
where the first feedback edge after the restart lands against the reference edge, and the counts of
output clock edges between feedback edges before and after it."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, wave

VDD = 1.2
BEFORE, AFTER = 16, 12


def restart_figures(time, ref, fb, clock, restart, restart_b, q1, vdd=VDD):
    """Release time against the reference edge and within q1's low phase, the first fb edge after it
    against the reference edge nearest to it, the output period there, the output edges in each fb
    period before the programme register changed and after the release, and the fb edges that left
    between the change and the hold."""
    ref_rise = wave.crossings(time, ref, vdd / 2, "rise")
    fb_rise = wave.crossings(time, fb, vdd / 2, "rise")
    clock_rise = wave.crossings(time, clock, 0.0, "rise")
    changed = wave.crossings(time, restart, vdd / 2, "rise")
    held = wave.crossings(time, restart_b, vdd / 2, "fall")
    released = wave.crossings(time, restart_b, vdd / 2, "rise")
    if len(held) == 0:
        raise ValueError("the divider was never held in restart")
    released = released[released > held[0]]
    if len(released) == 0:
        raise ValueError("the restart never ended")
    release = released[0]
    q1_fall = wave.crossings(time, q1, vdd / 2, "fall")
    q1_rise = wave.crossings(time, q1, vdd / 2, "rise")
    if not np.any(q1_fall < release) or not np.any(q1_rise > release):
        raise ValueError("no q1 edge around the release")
    after = fb_rise[fb_rise > release]
    before = fb_rise[fb_rise < changed[0]]
    if len(after) < 3:
        raise ValueError(f"only {len(after)} fb edges after the release at {release * 1e9:.3f} ns")
    if len(before) < 2:
        raise ValueError("fewer than two fb edges before the restart")
    if np.any((fb_rise > held[0]) & (fb_rise < release)):
        raise ValueError("an fb edge left the divider while it was held")
    first = after[0]
    nearest = ref_rise[np.argmin(np.abs(ref_rise - first))]
    local = clock_rise[(clock_rise > first - 3e-9) & (clock_rise < first + 3e-9)]
    output_period = float(np.mean(np.diff(local)))
    counts = lambda edges: [int(c) for c in np.searchsorted(clock_rise, edges[1:]) - np.searchsorted(clock_rise, edges[:-1])]
    return {
        "release_ns": release * 1e9,
        "release_after_ref_ps": (release - ref_rise[ref_rise < release][-1]) * 1e12,
        "release_after_q1_fall_ps": (release - q1_fall[q1_fall < release][-1]) * 1e12,
        "release_before_q1_rise_ps": (q1_rise[q1_rise > release][0] - release) * 1e12,
        "first_fb_ns": first * 1e9,
        "first_fb_against_ref_ps": (first - nearest) * 1e12,
        "output_period_ps": output_period * 1e12,
        "counts_before": counts(before),
        "counts_after": counts(after),
        "edges_before_hold": int(np.sum((fb_rise > changed[0]) & (fb_rise < held[0]))),
    }


def main(header, netlist, folder):
    text = ngspice.deck("loop_retarget", Path(header).resolve(), Path(netlist).resolve())
    log = ngspice.run(text, folder, "loop_retarget")
    data = ngspice.read_wrdata(Path(folder) / "retarget.dat")
    figures = restart_figures(*(data[:, k] for k in range(7)))
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    errors = sum(c != BEFORE for c in figures["counts_before"]) + sum(c != AFTER for c in figures["counts_after"])
    print(f"count_errors = {errors}")
    cpu = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.MULTILINE)
    if not cpu:
        raise RuntimeError("ngspice printed no analysis time")
    print(f"cpu_s = {float(cpu[-1]):.0f}")
    return errors


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: loop_retarget.py HEADER CELLS FOLDER")
    sys.exit(1 if main(*sys.argv[1:]) else 0)
