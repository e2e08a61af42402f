"""Feedback divider bench: every N from 8 to 16, each driven by the real CML /2 at its own rate."""

import os
import sys

import numpy as np

from measure import ngspice, wave

MODULI = [int(n) for n in os.environ.get("DIVIDER_MODULI", "8 9 10 11 12 13 14 15 16").split()]
REFERENCE_HZ = 100e6
SETTLE_S = 12e-9
STOP_S = 43e-9

# The npn models of the CML /2 now and then stall in its first nanosecond ("timestep too small"),
# depending on the step pattern alone. A stalled run is repeated with another clock start, step or
# truncation-error bound; the count always comes from a run that finished.
RETRY_POINTS = [50, 50, 64, 64, 80]
RETRY_OPTIONS = ["", "trtol=1", "trtol=1", "", "trtol=1"]
RETRY_START = ["0", "0.2n", "0", "0.1n", "0.3n"]


def program_bits(modulus):
    if modulus == 16:
        return {"b0": 0, "b1": 0, "b2": 0, "b16": 1}
    code = modulus - 8
    return {"b0": code & 1, "b1": (code >> 1) & 1, "b2": (code >> 2) & 1, "b16": 0}


def deck(header, netlist, folder, modulus, attempt):
    lines = [
        f"feedback divider at N = {modulus}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {os.path.abspath('spice/divider.sp')}",
        "* The TSPC flops' dynamic nodes leave the matrix near singular: the operating point fails and",
        "* the CML /2 stalls at start-up. 100 Mohm from every node to ground (12 nA at 1.2 V, a 15 mV",
        "* droop on a held TSPC node over 5 ns) cures both.",
        f".option method=trap rshunt=1e8 {RETRY_OPTIONS[attempt]}",
        f".param fdco={2 * modulus * REFERENCE_HZ:.6g} "
        + " ".join(f"{bit}={value}" for bit, value in program_bits(modulus).items()),
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vcml vdd_cml 0 {vdd_cml}",
        "vss vss 0 0",
        "",
        "xbias vdd_cml vss ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div bias_cell",
        "xdcodiode ib_dco ib_dco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "",
        "* DCO stand-in: CML levels with 30 ps edges behind 500 ohm a side. It clocks from the first",
        "* step, because a CML latch held at its balanced operating point stalls the npn models.",
        f"vdcop dco_ps 0 pulse({{vdd_cml-0.3}} {{vdd_cml}} {RETRY_START[attempt]} 30p 30p {{0.5/fdco-30p}} {{1/fdco}})",
        f"vdcon dco_ns 0 pulse({{vdd_cml}} {{vdd_cml-0.3}} {RETRY_START[attempt]} 30p 30p {{0.5/fdco-30p}} {{1/fdco}})",
        "rdcop dco_ps dco_p 500",
        "rdcon dco_ns dco_n 500",
        "",
        "* output path: the /2 and its converter as the divider's neighbour",
        "xdiv2 vdd_cml vss ib_div2 dco_p dco_n out_p out_n cml_divide2",
        "xconvout vdd vdd_cml vss ib_conv_out out_p out_n out_cmos cml_to_cmos",
        "xobuf out_load out_cmos vdd vss sg13g2_inv_4",
        "cobuf out_load 0 20f",
        "",
        "* program bits through kit buffers",
    ]
    for bit in ("b0", "b1", "b2", "b16"):
        lines += [f"v{bit} {bit}_src 0 pwl(0 0 0.2n 0 0.25n {{{bit}*vdd}})",
                  f"r{bit} {bit}_src {bit}_in 200",
                  f"x{bit} {bit}_buf {bit}_in vdd vss sg13g2_buf_1"]
    lines += [
        "",
        "xdut vdd vdd_cml vss ib_divcml ib_conv_div out_p out_n b0_buf b1_buf b2_buf b16_buf fb divider",
        "",
        "* detector input as the load on fb",
        "xpdin pd_in fb vdd vss sg13g2_inv_2",
        "cpdin pd_in 0 5f",
        "",
        ".control",
        "set wr_singlescale",
    ]
    step = 2 / (2 * modulus * REFERENCE_HZ * RETRY_POINTS[attempt])
    lines += [f"tran {step:.4g} {STOP_S:.4g} 0 {step:.4g}",
              f"wrdata {folder}/n{modulus}.txt v(out_p)-v(out_n) v(fb) v(xdut.c1p)-v(xdut.c1n) v(xdut.xcell1.wb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, modulus, vdd):
    data = ngspice.read_wrdata(os.path.join(folder, f"n{modulus}.txt"))
    time, clock, fb = data[:, 0], data[:, 1], data[:, 2]
    clock_edges = wave.crossings(time, clock, 0.0, "rise")
    fb_rise = wave.crossings(time, fb, vdd / 2, "rise")
    fb_fall = wave.crossings(time, fb, vdd / 2, "fall")
    # count only feedback edges that whole clock periods enclose
    fb_rise = fb_rise[(fb_rise > SETTLE_S) & (fb_rise < clock_edges[-1])]
    if len(fb_rise) < 3:  # two whole periods at least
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
    folder = str(ngspice.run_folder())
    vdd = float(os.environ["SIGNOFF_VDD"])
    retries = 0
    for modulus in MODULI:
        for attempt in range(len(RETRY_POINTS)):
            try:
                ngspice.run(deck(header, netlist, folder, modulus, attempt), folder, f"n{modulus}_{attempt}")
                break
            except RuntimeError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(RETRY_POINTS) - 1:
                    raise
                print(f"modulus {modulus}: run {attempt} stalled at start-up, repeated (see n{modulus}_{attempt}.log)",
                      file=sys.stderr)
                retries += 1
    total = 0
    shortest_high = np.inf
    longest_loop = 0.0
    for modulus in MODULI:
        errors, high, fb_period, clock_period, counted, loop = measure(folder, modulus, vdd)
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
    ngspice.figure("divider_retries", retries)
    ngspice.figure("count_errors", total)


if __name__ == "__main__":
    sys.exit(main())
