#!/usr/bin/env python3
"""Random jitter estimate: DCO noise from .noise and its ISF from charge kicks, through the linear loop."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import jitter, ngspice, wave

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RTL = ROOT / "rtl" / "rufous_logic.sv"
TARGET_HZ = 1.6e9
REFERENCE_HZ = 100e6
FIRST_BAND = 5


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
        f".include {ROOT / 'benches' / deck}",
        f".param {words}",
        ".end",
    ])


def code_bits(prefix, code):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(9)}


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def run_pair(header, netlist, folder, name, band, code_a, code_b, extra=None):
    """Both copies of jitter_dco.sp; returns time and the five saved columns."""
    params = {**band_bits(band), **code_bits("codea", code_a), **code_bits("codeb", code_b),
              "tstop": 12e-9, "tstep": 2e-12, "tsave": 4e-9, **(extra or {})}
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
    """Band and code of the 1.6 GHz lock point and the local gain, from held codes."""
    ring_target = 2 * TARGET_HZ
    band, tried = FIRST_BAND, set()
    while True:
        tried.add(band)
        t, columns = run_pair(header, netlist, folder, f"band_{band}", band, 0, 511)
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
        if abs(step) <= 4:
            break
        code = int(np.clip(code + step, 8, 503))
    else:
        raise ValueError("the lock code search did not settle within three runs")
    return band, code, gain


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    band, code, gain = lock_point(header, netlist, folder)
    print(f"lock point: band {band}, code {code}, ring gain {gain / 1e6:.4f} MHz a code", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
