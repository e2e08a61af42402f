"""pd_gain: detector thresholds against input time for a set of keeper codes."""
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, wave

PERIOD = 1.5e-9
FIRST = 1e-9
STEP = 1e-12
START = -30e-12
CYCLES = 61
CODES = (0, 4, 6, 8, 11)
OUTPUTS = ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"]


def deck(header, netlist, code):
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [f"* pd_gain at keeper code {code}",
             f".include {header}", f".include {netlist}",
             ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".include {Path.cwd() / 'spice' / 'phase_detector.sp'}",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vref ref_src 0 pulse({{vdd}} 0 {FIRST} 30p 30p 0.75n {PERIOD})",
             f"vfb fb_src 0 pulse({{vdd}} 0 {FIRST + START} 30p 30p 0.75n {PERIOD + STEP})",
             "xdrv_ref ref ref_src vdd vss sg13g2_inv_2", "xdrv_fb fb fb_src vdd vss sg13g2_inv_2"]
    for k, bit in enumerate(bits):
        lines.append(f"vcode{k} code{k} 0 {'{vdd}' if bit else 0}")
        lines.append(f"xk{k} keeper{k} code{k} vdd vss sg13g2_buf_1")
    lines.append("xdut vdd vss ref fb keeper0 keeper1 keeper2 keeper3 " + " ".join(OUTPUTS) + " phase_detector")
    for name in OUTPUTS:
        lines.append(f"xl_{name} {name}_in {name} vdd vss sg13g2_buf_1")
    stop = FIRST + CYCLES * PERIOD
    probes = " ".join(f"v({name}_in)" for name in OUTPUTS)
    lines += [".option method=trap", ".control", "set num_threads=1",
              f"tran 5p {stop:.4g} 0 20p",
              f"wrdata code{code}.txt v(ref) v(fb) v(xdut.ya) v(xdut.yb) v(xdut.yb0) v(xdut.yb3) {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    table = []
    for code in CODES:
        ngspice.run(deck(header, netlist, code), folder, f"code{code}")
        data = ngspice.read_wrdata(folder / f"code{code}.txt")
        t = data[:, 0]
        ref_edges = wave.crossings(t, data[:, 1], 0.6)
        fb_edges = wave.crossings(t, data[:, 3], 0.6)
        # programmed input times: the crossings of 30 ps edges sampled every 20 ps are only good to
        # about half a picosecond, while the sources place every edge exactly
        count = min(CYCLES, len(ref_edges), len(fb_edges))
        inputs = START + STEP * np.arange(count)
        ya = wave.crossings(t, data[:, 5], 0.6)[:count]
        yb = wave.crossings(t, data[:, 7], 0.6)[:count]
        yb0 = wave.crossings(t, data[:, 9], 0.6)[:count]
        yb3 = wave.crossings(t, data[:, 11], 0.6)[:count]
        tau = float(np.mean(yb3 - yb0)) / 3
        resolve = float(np.max(np.maximum(ya, yb) - np.maximum(ref_edges[:count], fb_edges[:count])))
        # each output read just before the next compare
        sample_times = ref_edges[:count] + 0.9 * PERIOD
        states = {}
        for column, name in enumerate(OUTPUTS):
            values = np.interp(sample_times, t, data[:, 13 + 2 * column])
            states[name] = (values > 0.6).astype(int)
        up = [wave.flip(states[f"up{k}"], inputs) for k in range(4)]
        dn = [wave.flip(states[f"dn{k}"], inputs) for k in range(4)]
        steps = [up[k + 1] - up[k] for k in range(3)] + [dn[k] - dn[k + 1] for k in range(3)]
        table.append((code, tau, resolve, up, dn, steps))
        print(f"code {code}: tau {tau * 1e12:.1f} ps, resolve {resolve * 1e12:.0f} ps, "
              f"up {' '.join(f'{x * 1e12:+.1f}' for x in up)} ps, dn {' '.join(f'{x * 1e12:+.1f}' for x in dn)} ps, "
              f"steps {' '.join(f'{x * 1e12:.1f}' for x in steps)} ps", flush=True)
    complete = [row for row in table if np.all(np.isfinite(row[5]))]
    if not complete:
        raise ValueError("no keeper code put every threshold inside the sweep")
    best = min(complete, key=lambda row: abs(np.mean(row[5]) - 8e-12))
    code, tau, resolve, up, dn, steps = best
    ngspice.figure("best_code", code)
    ngspice.figure("tau_ps", tau * 1e12)
    ngspice.figure("resolve_ps", max(row[2] for row in table) * 1e12)
    ngspice.figure("lsb_mean_ps", np.mean(steps) * 1e12)
    ngspice.figure("lsb_min_ps", min(steps) * 1e12)
    ngspice.figure("lsb_max_ps", max(steps) * 1e12)
    ngspice.figure("offset_ps", abs(up[0]) * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
