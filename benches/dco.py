#!/usr/bin/env python3
"""DCO bench: tuning curves, band overlap, code margin, fine gain and carry kick."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, wave

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CODES = (0, 256, 511)
TARGETS_GHZ = {8: 0.8, 16: 1.6}
CLOCK_EDGE = 40e-12
SETUP = 1.0e-9
SETTLE = 3.0e-9


def stdcells():
    return STDCELLS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def has_cell(netlist, name):
    text = Path(netlist).read_text().lower()
    return f".subckt {name} " in text


def pwl(points, high):
    """PWL text for a logic level that moves at the given times with real edges."""
    words = ["0", f"{points[0][1] * high:g}"]
    for time, level in points[1:]:
        words += [f"{time:.6e}", f"{words[-1]}", f"{time + CLOCK_EDGE:.6e}", f"{level * high:g}"]
    return "pwl(" + " ".join(words) + ")"


def clock_pwl(edges, width):
    words = ["0", "0"]
    for edge in edges:
        words += [f"{edge:.6e}", "0", f"{edge + CLOCK_EDGE:.6e}", f"{supply():g}",
                  f"{edge + width:.6e}", f"{supply():g}", f"{edge + width + CLOCK_EDGE:.6e}", "0"]
    return "pwl(" + " ".join(words) + ")"


def bias(netlist, tags):
    """ibias for every copy: the bias cell once it exists, else a bench mirror of 50 uA."""
    lines = []
    if has_cell(netlist, "bias_cell"):
        for tag in tags:
            lines.append(f"xbias{tag} vdd_cml 0 ibd{tag} ibv{tag} ibs1{tag} ibc{tag} ibs2{tag} bias_cell")
            for spare in (f"ibs1{tag}", f"ibs2{tag}"):
                lines.append(f"xsink{spare} {spare} {spare} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1")
        return lines
    lines.append("ibref pbias 0 50u")
    lines.append("xmref pbias pbias vdd_cml vdd_cml sg13_lv_pmos w=4u l=1u ng=1 m=1")
    for tag in tags:
        for net in (f"ibd{tag}", f"ibv{tag}", f"ibc{tag}"):
            lines.append(f"xm{net} {net} pbias vdd_cml vdd_cml sg13_lv_pmos w=4u l=1u ng=1 m=1")
    return lines


def instance(tag, clock, bits):
    """One DCO with its /2 and converter load; bits maps input name to PWL text."""
    lines = []
    for name, wave_text in bits.items():
        lines.append(f"v{name}{tag} {name}{tag}_src 0 {wave_text}")
        lines.append(f"xb{name}{tag} {name}{tag} {name}{tag}_src vdd 0 sg13g2_buf_1")
    ports = " ".join(f"{name}{tag}" for name in
                     ["band0", "band1", "band2"] + [f"code{bit}" for bit in range(9)])
    lines += [
        f"xdco{tag} vdd vdd_cml 0 ibd{tag} {clock} {ports} outp{tag} outn{tag} dco",
        f"xdiv{tag} vdd_cml 0 ibv{tag} outp{tag} outn{tag} d2p{tag} d2n{tag} cml_divide2",
        f"xcv{tag} vdd vdd_cml 0 ibc{tag} d2p{tag} d2n{tag} ck{tag} cml_to_cmos",
        f"xld{tag} ckb{tag} ck{tag} vdd 0 sg13g2_inv_2",
        # the balanced ring sits at its metastable point after the operating point, so it is kicked
        f"ikick{tag} xdco{tag}.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)",
    ]
    return lines


def bit_waves(settings, changes):
    """PWL text for each band and code input that walks through the settings at the change times."""
    waves = {}
    for index, name in enumerate(["band0", "band1", "band2"]):
        waves[name] = [(time, (band >> index) & 1) for time, (band, _) in zip(changes, settings)]
    for bit in range(9):
        waves[f"code{bit}"] = [(time, (code >> bit) & 1) for time, (_, code) in zip(changes, settings)]
    return {name: pwl(points, supply()) for name, points in waves.items()}


def deck(title, header, netlist, body, stop, step, probes, data):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells()}",
        f".include {ROOT / 'spice' / 'dco.sp'}",
        "vdd vdd 0 {vdd}",
        "vcml vdd_cml 0 {vdd_cml}",
        *body,
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata {data} {' '.join(probes)}",
        ".endc",
        ".end",
    ])


def columns(path, count):
    data = ngspice.read_wrdata(path)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def guess_ghz(band, code):
    return 0.6 * 1.18 ** band * (1 + 0.28 * code / 511)


def sweep(header, netlist, folder):
    """Walk every band through CODES in one transient and measure the /2 output in each slot."""
    settings = []
    for band in range(8):
        codes = CODES if band % 2 == 0 else CODES[::-1]
        settings += [(band, code) for code in codes]
    edges, spans = [], []
    time = 2.0e-9
    for band, code in settings:
        span = max(0.6e-9, 2.2 / (guess_ghz(band, code) * 1e9))
        edges.append(time)
        spans.append(span)
        time += SETTLE + span
    stop = time
    changes = [0.0] + [edge - SETUP for edge in edges[1:]]
    body = bias(netlist, [""]) + instance("", "clk", bit_waves(settings, changes))
    body += [f"vclk clk_src 0 {clock_pwl(edges, 0.5e-9)}", "xbclk clk clk_src vdd 0 sg13g2_buf_2"]
    data = folder / "sweep.txt"
    text = deck("* DCO tuning sweep", header, netlist, body, stop, 5e-12, ["v(d2p)-v(d2n)"], data.name)
    ngspice.run(text, folder, "sweep")
    t, (out,) = columns(data, 1)
    curve = {}
    for (band, code), edge, span in zip(settings, edges, spans):
        inside = (t >= edge + SETTLE) & (t <= edge + SETTLE + span)
        rises = wave.crossings(t[inside], out[inside], 0.0, "rise")
        falls = wave.crossings(t[inside], out[inside], 0.0, "fall")
        if len(rises) < 2 or len(falls) < 2:
            raise ValueError(f"band {band} code {code}: fewer than two output periods in its slot")
        period = 0.5 * ((rises[-1] - rises[0]) / (len(rises) - 1) + (falls[-1] - falls[0]) / (len(falls) - 1))
        curve[(band, code)] = 1e-9 / period
    return curve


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
    period = 4e-9
    edges = [3e-9, 3e-9 + period, 3e-9 + 2 * period]
    stop = edges[-1] + period
    step = min(6e-12, 1 / (50 * 2 * guess_ghz(band, 256) * 1e9))
    plans = {"a": [(band, 255), (band, 256), (band, 255), (band, 255)],
             "b": [(band, 255)] * 4,
             "c": [(band, 256)] * 4}
    changes = [0.0] + [edge - SETUP for edge in edges]
    body = bias(netlist, list(plans))
    for tag, settings in plans.items():
        body += instance(tag, "clk", bit_waves(settings, changes))
    body += [f"vclk clk_src 0 {clock_pwl([1.5e-9] + edges, 0.5e-9)}", "xbclk clk clk_src vdd 0 sg13g2_buf_4"]
    data = folder / "carry.txt"
    probes = [f"v(d2p{tag})-v(d2n{tag})" for tag in plans]
    text = deck("* DCO carry kick", header, netlist, body, stop, step, probes, data.name)
    ngspice.run(text, folder, "carry")
    t, outs = columns(data, 3)
    phase = {}
    for tag, out in zip(plans, outs):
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

    curve = sweep(header, netlist, folder)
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

    margins, bands = [], {}
    for n, target in TARGETS_GHZ.items():
        band, code, kdco = lock_point(curve, target)
        bands[n] = band
        if code is None:
            margins.append(None)
            print(f"lock point N = {n}: {target} GHz lies outside band {band}, so no code locks it", flush=True)
            continue
        margins.append(min(code, 511 - code))
        print(f"lock point N = {n}: band {band}, code {code:.1f}", flush=True)
        ngspice.figure(f"dco_kdco_ppm_{'0g8' if n == 8 else '1g6'}", kdco)
    if None in margins:
        print("code_margin not printed: a lock point lies outside the band that the search picks", flush=True)
    else:
        ngspice.figure("code_margin", min(margins))

    edges, phase = carry(header, netlist, folder, bands[16])
    up, down, f255, f256 = carry_kick_ps(edges, phase)
    print(f"carry step band {bands[16]}: 255 at {f255 / 1e9:.5f} GHz, 256 at {f256 / 1e9:.5f} GHz, "
          f"kick up {up:.3f} ps, down {down:.3f} ps", flush=True)
    ngspice.figure("dco_carry_step_ppm", 1e6 * (f256 / f255 - 1))
    ngspice.figure("carry_kick_ps", max(abs(up), abs(down)))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
