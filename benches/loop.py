"""Closed loop at one corner: DCO fit, transistor run started near lock, and settling run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import logic_cosim
from measure import ngspice, wave

ROOT = Path.cwd()
LIBRARY = ROOT / "build" / "cosim" / "rufous_logic.so"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HIERARCHY = ["dco", "divider", "phase_detector", "rufous_tick"]

N = 16
TARGET_HZ = 1.6e9
REF_PERIOD = 10e-9
REF_EDGE = 40e-12
LOCK_WINDOW = 20e-12
START_ERROR = 50e-12        # fb late at the first compared edge, above the 40 ps asked for
SIGN_DEAD_BAND = 12e-12     # errors below the detector's offset limit carry no sign
KEEPER = 6                  # best keeper code of bench pd_gain at typical; the calibration is not built yet
FIT_WINDOW = 6e-9           # one band and code setting per window of the fit run
FIT_SETTLE = 3.5e-9         # the swing replica settles with about 0.9 ns, so a 24-code step is within a code
FINE_SPAN = 24              # codes either side of the coarse lock estimate
TRANSISTOR_CYCLES = 10
SETTLING_CYCLES = 50
CAPTURE = 12e-9             # transistor run: fb edge after this time sets the reference grid
SWITCH = 22.5e-9            # and the reference moves onto that grid here, while it is low
STEPS_PER_DCO_CYCLE = 100     # 200 costs about 250 s a reference cycle at typical

def bits(value, width):
    """Most significant bit first."""
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def includes(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        *(f".include {ROOT / 'spice' / (name + '.sp')}" for name in HIERARCHY),
        "",
        "vsupply vdd 0 {vdd}",
        "vsupply_cml vdd_cml 0 {vdd_cml}",
    ]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def level_source(name, node, values, times, edge=30e-12):
    """A bench source that holds values[k] from times[k] on, with real edges.

    It starts at 0 whatever values[0] is, because the whole top finds its operating point only
    with band and code low (a band 5 start did not converge in 300 s).
    """
    points = [(0.0, "0")]
    for time, before, after in zip(times, [0] + values[:-1], values):
        if before != after:
            points += [(time, f"{{{before}*vdd}}"), (time + edge, f"{{{after}*vdd}}")]
    return f"v{name} {node} 0 {pwl(points)}"


def clock_source(edges, high=5e-9):
    """The reference from its rising-edge times, through a real source impedance."""
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - REF_EDGE / 2, "0"), (edge + REF_EDGE / 2, "{vdd}"),
                   (edge + high - REF_EDGE / 2, "{vdd}"), (edge + high + REF_EDGE / 2, "0")]
    return [f"vref ref_src 0 {pwl(points)}", "rref ref_src ref_in 100", "cref ref_in 0 20f"]


def top_instance(logic_side):
    ports = ["vdd", "vdd_cml", "0", "ref_in", "clk_out", "fb", "dco_p", "dco_n", *logic_side,
             "ref_logic", *(f"up{k}_logic" for k in range(4)), *(f"dn{k}_logic" for k in range(4))]
    return ["xtop " + " ".join(ports) + " rufous_tick_analog",
            "* tile load: two halves of a pi model",
            "cload1 clk_out 0 0.25p", "rload clk_out clk_tile 50", "cload2 clk_tile 0 0.25p",
            "* the balanced ring sits at its metastable point after the operating point, so it is kicked",
            "ikick dco_p 0 pulse(0 200u 50p 20p 20p 50p 1)",
            "* fb starts low, as the divider leaves reset, so that the detector has a clean operating point",
            ".nodeset v(fb)=0"]


LOGIC_SIDE = ([f"l_band{k}" for k in range(3)] + [f"l_code{k}" for k in range(9)]
              + [f"l_p{k}" for k in range(3)] + ["l_n16"] + [f"l_keeper{k}" for k in range(4)])


def divider_bits(n):
    return (bits(n - 8, 3)[::-1], 0) if n < 16 else ([0, 0, 0], 1)


# DCO fit: the whole analog top with the logic's side held by bench sources

def fit_deck(header, netlist, settings):
    """settings: (band, code) for each window, captured by the bank at the window's ref edge."""
    edges = [1e-9 + index * FIT_WINDOW for index in range(len(settings))]
    changes = [0.2e-9] + [edge - FIT_WINDOW / 2 for edge in edges[1:]]
    p_bits, n16 = divider_bits(N)
    lines = ["* rufous-tick loop bench: DCO fit on the whole analog top", *includes(header, netlist)]
    lines += clock_source(edges, high=FIT_WINDOW / 2)
    for k in range(3):
        lines.append(level_source(f"band{k}", f"l_band{k}", [(band >> k) & 1 for band, _ in settings], changes))
    for k in range(9):
        lines.append(level_source(f"code{k}", f"l_code{k}", [(code >> k) & 1 for _, code in settings], changes))
    for k in range(3):
        lines.append(f"vp{k} l_p{k} 0 {{{p_bits[k]}*vdd}}")
    lines.append(f"vn16 l_n16 0 {{{n16}*vdd}}")
    for k in range(4):
        lines.append(f"vkeeper{k} l_keeper{k} 0 {{{(KEEPER >> k) & 1}*vdd}}")
    lines += top_instance(LOGIC_SIDE)
    stop = edges[-1] + FIT_WINDOW
    step = 1 / (2 * 2.4e9 * 50)
    lines += [".option method=trap rshunt=1e10", ".control", "set num_threads=1",
              f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
              "wrdata fit.dat v(xtop.out_cmos)", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def fit(header, netlist, folder, settings, name):
    deck, edges = fit_deck(header, netlist, settings)
    ngspice.run(deck, folder, name)
    data = ngspice.read_wrdata(folder / "fit.dat")
    (folder / "fit.dat").rename(folder / f"{name}.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequencies = []
    for edge in edges:
        inside = (data[:, 0] > edge + FIT_SETTLE) & (data[:, 0] < edge + FIT_WINDOW - 0.1e-9)
        frequencies.append(wave.frequency(data[inside, 0], data[inside, 1], vdd / 2))
    return np.array(frequencies)


def lock_point(header, netlist, folder):
    """Band by the nearest mid-code frequency, then the lock code from a straight fit in that band."""
    mid = fit(header, netlist, folder, [(band, 256) for band in range(8)], "fit_bands")
    for band, frequency in enumerate(mid):
        print(f"fit: band {band} code 256: {frequency / 1e9:.4f} GHz")
    band = int(np.argmin(np.abs(mid - TARGET_HZ)))

    # a coarse straight line across the band, then a fine one around its estimate, where the
    # curve is nearly straight, so that the transistor run starts within a code or so of lock
    for codes, name in ((np.array([128, 256, 384]), "fit_codes"), (None, "fit_fine")):
        if codes is None:
            centre = int(np.clip(round(code), FINE_SPAN, 511 - FINE_SPAN))
            codes = np.array([centre - FINE_SPAN, centre, centre + FINE_SPAN])
        frequencies = fit(header, netlist, folder, [(band, int(value)) for value in codes], name)
        slope, offset = np.polyfit(codes, frequencies, 1)
        if slope <= 0:
            raise RuntimeError(f"the DCO does not speed up with code in band {band}")
        code = (TARGET_HZ - offset) / slope
        if not 0 <= code <= 511:
            raise RuntimeError(f"1.6 GHz needs code {code:.1f} in band {band}, outside 0 to 511")
        print(f"fit: band {band}, codes {[int(value) for value in codes]}: "
              + ", ".join(f"{value / 1e9:.5f}" for value in frequencies) + f" GHz, lock code {code:.2f}")
    kdco_ps = slope / TARGET_HZ * REF_PERIOD * 1e12
    print(f"fit: lock code {code:.2f}, {slope / 1e6:.3f} MHz a code, Kdco {kdco_ps:.2f} ps a code a cycle")
    return band, code, slope, offset


# logic in d_cosim

def logic_lines(band, code, clock_node, reset_node, up, dn, outputs):
    """The logic with its presets, fed by the detector; outputs maps analog nodes to status bits."""
    control = {"ref_in": "dref", "rst_n": "drst", "hold_acquisition": "d_lo", "track": "d_lo"}
    control |= {f"up{k}": f"du{k}" for k in range(4)} | {f"dn{k}": f"dd{k}" for k in range(4)}
    preset = ["d_hi" if bit else "d_lo" for bit in logic_cosim.preset_bits(band, code, N, KEEPER)]
    status = {bit: f"dig_{bit}" for bit in logic_cosim.STATUS}
    analog = list(outputs)
    return [
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p",
        "vtie_hi tie_hi 0 {vdd}", "vtie_lo tie_lo 0 0",
        "aconst [tie_hi tie_lo] [d_hi d_lo] to_digital",
        f"ain [{clock_node} {reset_node} {' '.join(up)} {' '.join(dn)}] "
        f"[dref drst {' '.join(f'du{k}' for k in range(4))} {' '.join(f'dd{k}' for k in range(4))}] to_digital",
        logic_cosim.instance(control, preset, status, LIBRARY).rstrip(),
        f"aout [{' '.join(status[outputs[node]] for node in analog)}] [{' '.join(analog)}] to_analog",
    ]


def status_outputs(include_drive):
    outputs = {"st_locked": "locked", "st_tracking": "tracking"}
    outputs |= {f"st_d{k}": f"d2_{k}" for k in range(3, -1, -1)}
    if include_drive:
        outputs |= {f"l_band{k}": f"band{k}" for k in range(3)}
        outputs |= {f"l_code{k}": f"code{k}" for k in range(9)}
        outputs |= {f"l_p{k}": f"p{k}" for k in range(3)}
        outputs |= {"l_n16": "n16"}
        outputs |= {f"l_keeper{k}": f"keeper{k}" for k in range(4)}
    return outputs


def detector_value(data, first):
    """d2 of the logic (two's complement, in half LSB) from its four wrdata columns, sign first."""
    levels = data[:, first:first + 8:2] > float(os.environ["SIGNOFF_VDD"]) / 2
    return -8 * levels[:, 0] + 4 * levels[:, 1] + 2 * levels[:, 2] + levels[:, 3]


# transistor run

def transistor_deck(header, netlist, band, code):
    """The whole loop on transistors, with the reference moved onto the fb grid before release.

    The ring is kicked off its balanced point and the bank captures the preset code at 6 ns. A bench
    latch holds the time of the first fb edge after CAPTURE, and from SWITCH on the reference
    runs on that grid less the start error, so the first compared edge sees fb START_ERROR late.
    """
    step = 1 / (2 * TARGET_HZ * STEPS_PER_DCO_CYCLE)
    stop = SWITCH + 2e-9 + (TRANSISTOR_CYCLES + 1.6) * REF_PERIOD
    grid = f"({CAPTURE:.4e} + v(held) - {START_ERROR:.4e})"
    first = f"({grid} + {REF_PERIOD:.4e}*ceil(({SWITCH + 2e-9:.4e} - {grid})/{REF_PERIOD:.4e}))"
    phase = (f"u({SWITCH:.4e}-time)*(time+4n)/{REF_PERIOD:.4e} + "
             f"u(time-{SWITCH:.4e})*(time-{grid})/{REF_PERIOD:.4e}")
    lines = ["* rufous-tick loop bench: the whole loop on transistors", *includes(header, netlist)]
    lines += [
        "* reference with real edges through a source impedance",
        f"bref ref_src 0 v={{vdd}}/2*(1 + tanh(100*sin(2*3.14159265358979*({phase}))))",
        "rref ref_src ref_in 100", "cref ref_in 0 20f",
        "* time of the first fb edge after the capture time, held on a 1 F capacitor in seconds",
        f"ven en_a 0 pwl(0 0 {CAPTURE:.4e} 0 {CAPTURE + 1e-12:.4e} 1)",
        ".model fb_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        ".model to_unit dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p",
        ".model half_unit adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p",
        "aen [en_a] [den] half_unit",
        "afbd [fb_half] [dfb] half_unit",
        "bfbhalf fb_half 0 v=v(fb)/{vdd}",
        "alatch den dfb null null dstop null fb_latch",
        "astop [dstop] [stop_a] to_unit",
        f"bheld 0 held i=u(time-{CAPTURE:.4e})*(1-v(stop_a))",
        "cheld held 0 1",
        "* reset released just after the first compared edge",
        f"brst rst_a 0 v={{vdd}}*u(time - {first} - 1n)",
        "bfirst first_edge 0 v=" + first,
    ]
    lines += logic_lines(band, code, "ref_logic", "rst_a", [f"up{k}_logic" for k in range(4)],
                         [f"dn{k}_logic" for k in range(4)], status_outputs(True))
    lines += top_instance(LOGIC_SIDE)
    lines += [
        ".option method=trap rshunt=1e10",
        ".control", "set num_threads=1",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        "wrdata transistor.dat v(ref_in) v(fb) v(clk_out) i(vsupply) i(vsupply_cml) "
        "v(st_locked) v(st_tracking) v(st_d3) v(st_d2) v(st_d1) v(st_d0) v(first_edge) v(held)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", stop


def transistor_run(header, netlist, folder, band, code):
    deck, stop = transistor_deck(header, netlist, band, code)
    before = cpu_seconds()
    ngspice.run(deck, folder, "transistor", minutes=80)
    cpu = cpu_seconds() - before
    data = ngspice.read_wrdata(folder / "transistor.dat")
    release_edge = float(data[-1, 23])
    if not SWITCH < release_edge < stop - TRANSISTOR_CYCLES * REF_PERIOD:
        raise RuntimeError(f"the first compared edge at {release_edge * 1e9:.2f} ns is outside the run")
    print(f"transistor run: fb held at {(CAPTURE + data[-1, 25]) * 1e9:.3f} ns, first compared edge at "
          f"{release_edge * 1e9:.3f} ns")
    return data, release_edge, cpu, stop


def transistor_figures(data, release_edge, cpu, stop):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_cml = float(os.environ["SIGNOFF_VDD_CML"])
    t = data[:, 0]
    ref = wave.crossings(t, data[:, 1], vdd / 2)
    fb = wave.crossings(t, data[:, 3], vdd / 2)
    clk = wave.crossings(t, data[:, 5], vdd / 2)
    ref = ref[ref > release_edge - 1e-12]
    errors = wave.phase_errors(ref, fb)
    samples = np.interp(ref + 9e-9, t, detector_value(data, 15))
    valid = ref + 9e-9 < t[-1]
    cycles = len(errors)
    print("transistor run B: cycle, phase error (ps), detector value (LSB)")
    for index in range(cycles):
        print(f"  {index:3d}  {errors[index] * 1e12:8.2f}  {samples[index] / 2 if valid[index] else float('nan'):5.1f}")

    count = wave.count_errors(clk, fb[fb > release_edge], N)
    signed = np.isfinite(errors) & valid
    signs = wave.sign_errors(errors[signed], samples[signed], SIGN_DEAD_BAND)
    settled = clk > release_edge + 3 * REF_PERIOD
    jitter = wave.period_jitter_pp(np.diff(clk[settled]))
    # time-weighted mean over the run after release: the solver's points crowd at the edges
    window = t > release_edge
    span = t[window][-1] - t[window][0]
    energy = np.trapezoid(-data[window, 7] * vdd - data[window, 9] * vdd_cml, t[window])
    power = float(energy / span)
    return {"errors": errors, "count": count, "signs": signs, "jitter": jitter, "power": power,
            "cpu_per_cycle": cpu / (stop / REF_PERIOD), "cycles": cycles}


# settling run: behavioural DCO fitted at this corner, exact divider, transistor detector, logic

def settling_deck(header, netlist, band, code, slope, offset):
    release = 30e-9
    lines = ["* rufous-tick loop bench: settling run, fitted DCO, exact divider, transistor detector",
             *includes(header, netlist)]
    lines += clock_source([10e-9 + index * REF_PERIOD for index in range(SETTLING_CYCLES + 3)])
    lines.append(f"vrst rst_a 0 pwl(0 0 {release + 1e-9:.6e} 0 {release + 1.04e-9:.6e} {{vdd}})")
    lines += logic_lines(band, code, "ref_logic", "rst_a", [f"up{k}_logic" for k in range(4)],
                         [f"dn{k}_logic" for k in range(4)], status_outputs(False))
    lines += [
        "* reference to the logic through the same kit buffers as the top",
        "xrefbuf ref_clk ref_in vdd 0 sg13g2_buf_4",
        "xreflogic ref_logic ref_clk vdd 0 sg13g2_buf_1",
        "* detector on transistors, its keeper code and its buffers to the logic",
        *(f"vkeeper{k} keeper{k} 0 {{{(KEEPER >> k) & 1}*vdd}}" for k in range(4)),
        "xpd vdd 0 ref_in fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 phase_detector",
        *(f"xbu{k} up{k}_logic up{k} vdd 0 sg13g2_buf_1" for k in range(4)),
        *(f"xbd{k} dn{k}_logic dn{k} vdd 0 sg13g2_buf_1" for k in range(4)),
        "* behavioural DCO fitted at this corner, and an exact divide by N whose delay is left out",
        "* (a constant phase): the code is captured on the rising",
        "* edge of ref as the register bank does, and lag integrates 1 - Tref f_out / N in ps",
        ".model bank d_dff clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p",
        "aclock [ref_clk] [dclk] to_digital",
        *(f"abank{k} dig_code{k} dclk null null bq{k} null bank" for k in range(9)),
        "aback [" + " ".join(f"bq{k}" for k in range(9)) + "] [" + " ".join(f"code_bit{k}" for k in range(9)) + "] to_analog",
        "bcode code 0 v=(" + " + ".join(f"{2 ** k}*v(code_bit{k})" for k in range(9)) + ")/{vdd}",
        f"bfout fout 0 v={offset:.9e} + {slope:.9e}*v(code)",
        f"blag 0 lag i=u(time-12n)*(1e12 - 1e12*{REF_PERIOD}*v(fout)/{N})",
        f"clag lag 0 1 ic={START_ERROR * 1e12:.3f}",
        f"bfb fb_src 0 v={{vdd}}/2*(1 + tanh(90*sin(2*3.14159265358979*((time - {10e-9:.6e})/{REF_PERIOD} - v(lag)*1e-12/{REF_PERIOD}))))",
        "rfb fb_src fb 100",
        "cfb fb 0 5f",
    ]
    stop = 10e-9 + (SETTLING_CYCLES + 2) * REF_PERIOD
    lines += [".option method=trap", ".control", "set num_threads=1",
              f"tran 2p {stop:.4e} 0 25p uic",
              "wrdata settling.dat v(ref_in) v(fb) v(lag) v(code) v(st_locked) v(st_d3) v(st_d2) v(st_d1) v(st_d0)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", release


def settling_run(header, netlist, folder, band, code, slope, offset):
    deck, release = settling_deck(header, netlist, band, code, slope, offset)
    ngspice.run(deck, folder, "settling")
    data = ngspice.read_wrdata(folder / "settling.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data[:, 0]
    ref = wave.crossings(t, data[:, 1], vdd / 2)
    fb = wave.crossings(t, data[:, 3], vdd / 2)
    ref = ref[ref > release - 0.5 * REF_PERIOD]
    errors = wave.phase_errors(ref, fb)
    codes = np.interp(ref + 1e-9, t, data[:, 7])
    samples = np.interp(ref + 9e-9, t, detector_value(data, 11))
    print("settling run: cycle, phase error (ps), detector value (LSB), code")
    for index, error in enumerate(errors):
        print(f"  {index:3d}  {error * 1e12:8.2f}  {samples[index] / 2:5.1f}  {codes[index]:6.1f}")
    return errors


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing: run make logic")

    band, code, slope, offset = lock_point(header, netlist, folder)
    errors = settling_run(header, netlist, folder, band, code, slope, offset)
    data, release_edge, cpu, stop = transistor_run(header, netlist, folder, band, code)
    figures = transistor_figures(data, release_edge, cpu, stop)
    print(f"CPU: {figures['cpu_per_cycle']:.1f} s a reference cycle of the whole transistor loop "
          f"at {STEPS_PER_DCO_CYCLE} points a DCO cycle")

    # each figure names its run
    print("run: start_error_ps and lock_cycles from the settling run (DCO fitted at this corner, exact "
          "divide by N, detector on transistors, logic in d_cosim)")
    print("run: count_errors, sign_errors, period_jitter_pp_ps and power_mw from the transistor run "
          f"({figures['cycles']} reference cycles, every analog block on transistors)")
    for name, values in (("settling", errors), ("transistor", figures["errors"])):
        np.savetxt(folder / f"{name}_errors.csv", values * 1e12, fmt="%.3f", header=f"{name} run: phase error (ps) each reference cycle")
    ngspice.figure("start_error_ps", abs(errors[0]) * 1e12)
    ngspice.figure("lock_cycles", wave.lock_cycles(errors, LOCK_WINDOW))
    ngspice.figure("transistor_start_error_ps", abs(figures["errors"][0]) * 1e12)
    ngspice.figure("transistor_lock_cycles", wave.lock_cycles(figures["errors"], LOCK_WINDOW))
    ngspice.figure("count_errors", figures["count"])
    ngspice.figure("sign_errors", figures["signs"])
    ngspice.figure("period_jitter_pp_ps", figures["jitter"] * 1e12)
    ngspice.figure("power_mw", figures["power"] * 1e3)
    ngspice.figure("cpu_s_per_cycle", figures["cpu_per_cycle"])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
