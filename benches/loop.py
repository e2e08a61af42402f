"""Closed loop at one corner: DCO fit, transistor run started near lock, and settling run."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
START_ERROR = 50e-12        # settling run: fb late at the first compared edge, above the 40 ps asked for
TRANSISTOR_START = 15e-12   # transistor run: inside the lock window, above the sign dead band
SIGN_DEAD_BAND = 12e-12     # errors below the detector's offset limit carry no sign
KEEPER = 7                  # code of an 8 ps LSB in bench pd_gain at typical; the pd bench with the logic's calibration is not built yet
FIT_WINDOW = 6e-9           # one band and code setting per window of the fit run
BAND_WINDOW = 4e-9          # the band only needs the nearest mid-code frequency
FIT_SETTLE = 3.5e-9         # the swing replica settles with about 0.9 ns, so a 24-code step is within a code
FINE_SPAN = 24              # codes either side of the coarse lock estimate
TRANSISTOR_CYCLES = 10
SETTLING_CYCLES = 50
CAPTURE = 12e-9             # transistor run: fb edge after this time sets the reference grid
SWITCH = 22.5e-9            # and the reference moves onto that grid here, while it is low
STEPS_PER_DCO_CYCLE = 100     # 200 costs about 250 s a reference cycle at typical
PRESET_SPAN = 8             # codes between the two preset fit runs
PRESET_SETTLE = 2           # reference cycles before the preset fit measures; the npn's thermal time constant is about 5 ns
PRESET_MEASURE = 2          # one cycle at each of the two alternating codes
# A 10 GOhm shunt left the whole top without an operating point at slow (NaN from the replica npn);
# 100 MOhm converges there and still draws at most 19 nA from a node.
RSHUNT = "1e8"

def bits(value, width):
    """Most significant bit first."""
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def run_timed(deck, folder, name, minutes=30):
    """Run a deck and return its CPU seconds, as ngspice's own rusage prints them."""
    log = ngspice.run(deck, folder, name, minutes=minutes)
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"ngspice printed no analysis time for {name}")
    return float(found[-1])


def in_parallel(*calls):
    """Run the calls on two workers (each starts one ngspice) and return their results in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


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
            ".nodeset v(fb)=0",
            "* the bias cell's loop also has a state with no current: point Newton at the conducting one",
            ".nodeset v(xtop.xbias.pg)={vdd_cml-0.95} v(xtop.xbias.n1)=0.3",
            "* the /2 starts with both latches decided, as noise and mismatch leave them in silicon;",
            "* with its AC-coupled clock pairs balanced, Newton fails on its latch at fast and -40 C",
            ".ic v(xtop.xdiv2.mp)={vdd_cml} v(xtop.xdiv2.mn)={vdd_cml-0.4} v(xtop.out_p)={vdd_cml} v(xtop.out_n)={vdd_cml-0.4}"]


LOGIC_SIDE = ([f"l_band{k}" for k in range(3)] + [f"l_code{k}" for k in range(9)]
              + [f"l_p{k}" for k in range(3)] + ["l_n16"] + [f"l_keeper{k}" for k in range(4)])


def divider_bits(n):
    return (bits(n - 8, 3)[::-1], 0) if n < 16 else ([0, 0, 0], 1)


# DCO fit: the whole analog top with the logic's side held by bench sources

def fit_deck(header, netlist, settings, window):
    """settings: (band, code) for each window, captured by the bank at the window's ref edge."""
    edges = [1e-9 + index * window for index in range(len(settings))]
    changes = [0.2e-9] + [edge - window / 2 for edge in edges[1:]]
    p_bits, n16 = divider_bits(N)
    lines = ["* rufous-tick loop bench: DCO fit on the whole analog top", *includes(header, netlist)]
    lines += clock_source(edges, high=window / 2)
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
    stop = edges[-1] + window
    step = 1 / (2 * 2.4e9 * 50)
    lines += [f".option method=trap rshunt={RSHUNT}", ".control", "set num_threads=1",
              f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
              "wrdata fit.dat v(xtop.out_cmos) v(dco_p) v(dco_n)", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def fit(header, netlist, folder, settings, name, window=FIT_WINDOW):
    deck, edges = fit_deck(header, netlist, settings, window)
    cpu = run_timed(deck, folder, name)
    data = ngspice.read_wrdata(folder / "fit.dat")
    (folder / "fit.dat").rename(folder / f"{name}.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    settle = window - (FIT_WINDOW - FIT_SETTLE)
    frequencies = []
    for edge, (band, code) in zip(edges, settings):
        inside = (data[:, 0] > edge + settle) & (data[:, 0] < edge + window - 0.1e-9)
        try:
            if window == BAND_WINDOW:
                # The band scan reads the ring itself, twice the output, because the lowest
                # band's output gives fewer than two edges in its short window.
                ring = data[inside, 3] - data[inside, 5]
                frequencies.append(wave.frequency(data[inside, 0], ring, 0.0) / 2)
            else:
                frequencies.append(wave.frequency(data[inside, 0], data[inside, 1], vdd / 2))
        except ValueError as error:
            raise RuntimeError(f"{name}: the output does not toggle at band {band} code {code} "
                               f"({error})") from None
    print(f"cpu: {name} {cpu:.0f} s")
    return np.array(frequencies), cpu


def line_code(codes, frequencies, target):
    """Slope, offset and the code that reaches target on the straight line through the points."""
    if not np.all(np.isfinite(frequencies)):
        raise ValueError(f"a fit frequency is missing: {list(frequencies)}")
    slope, offset = np.polyfit(np.asarray(codes, float), np.asarray(frequencies, float), 1)
    if not slope > 0:
        raise RuntimeError(f"the DCO does not speed up with code between codes {list(codes)}")
    code = (target - offset) / slope
    if not 0 <= code <= 511:
        raise RuntimeError(f"{target / 1e9:.4f} GHz needs code {code:.1f}, outside 0 to 511")
    return slope, offset, code


def coarse_lock_point(header, netlist, folder):
    """Band by the nearest mid-code frequency, then a lock estimate from a straight line in that band."""
    mid, cpu_bands = fit(header, netlist, folder, [(band, 256) for band in range(8)], "fit_bands", BAND_WINDOW)
    for band, frequency in enumerate(mid):
        print(f"fit: band {band} code 256: {frequency / 1e9:.4f} GHz")
    band = int(np.argmin(np.abs(mid - TARGET_HZ)))
    codes = [128, 256, 384]
    frequencies, cpu_codes = fit(header, netlist, folder, [(band, code) for code in codes], "fit_codes")
    _, _, code = line_code(codes, frequencies, TARGET_HZ)
    print(f"fit: band {band}, codes {codes}: " + ", ".join(f"{value / 1e9:.5f}" for value in frequencies)
          + f" GHz, lock estimate {code:.2f}")
    return band, code, cpu_bands + cpu_codes


# logic in d_cosim

CODE_LSB = 11               # the preset bit of the code's integer LSB, most significant bit first


def logic_lines(band, code, clock_node, reset_node, up, dn, outputs, lsb_node=None):
    """The logic with its presets, fed by the detector; outputs maps analog nodes to status bits.

    With lsb_node, the bench drives the preset code's integer LSB from that analog node.
    """
    control = {"ref_in": "dref", "rst_n": "drst", "hold_acquisition": "d_lo", "track": "d_lo"}
    control |= {f"up{k}": f"du{k}" for k in range(4)} | {f"dn{k}": f"dd{k}" for k in range(4)}
    preset = ["d_hi" if bit else "d_lo" for bit in logic_cosim.preset_bits(band, code, N, KEEPER)]
    bridges = []
    if lsb_node:
        preset[CODE_LSB] = "dlsb"
        bridges.append(f"alsb [{lsb_node}] [dlsb] to_digital")
    status = {bit: f"dig_{bit}" for bit in logic_cosim.STATUS}
    analog = list(outputs)
    return [
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p",
        "vtie_hi tie_hi 0 {vdd}", "vtie_lo tie_lo 0 0",
        "aconst [tie_hi tie_lo] [d_hi d_lo] to_digital",
        f"ain [{clock_node} {reset_node} {' '.join(up)} {' '.join(dn)}] "
        f"[dref drst {' '.join(f'du{k}' for k in range(4))} {' '.join(f'dd{k}' for k in range(4))}] to_digital",
        *bridges,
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


# preset fit: the transistor run's own deck with the logic held in reset

def preset_fit_run(header, netlist, folder, band, code):
    """Mean output frequency over whole reference cycles at code + 1/2, and the run's CPU seconds."""
    deck, (start, stop) = transistor_deck(header, netlist, band, code, preset_fit=True)
    cpu = run_timed(deck, folder, f"preset_fit_{code}", minutes=40)
    data = ngspice.read_wrdata(folder / f"preset_{code}.dat")
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    return wave.frequency(data[inside, 0], data[inside, 3], float(os.environ["SIGNOFF_VDD"]) / 2), cpu


def preset_lock_point(header, netlist, folder, band, estimate):
    """Lock code from two preset fit runs side by side, a few codes either side of the estimate."""
    low = int(np.clip(2 * round(estimate / 2) - PRESET_SPAN // 2, 0, 510 - PRESET_SPAN))
    codes = [low, low + PRESET_SPAN]
    results = in_parallel(*(lambda code=code: preset_fit_run(header, netlist, folder, band, code)
                            for code in codes))
    frequencies = [frequency for frequency, _ in results]
    slope, offset, code = line_code([value + 0.5 for value in codes], frequencies, TARGET_HZ)
    print(f"preset fit: band {band}, codes {codes[0]}.5 and {codes[1]}.5: "
          + ", ".join(f"{value / 1e9:.5f}" for value in frequencies)
          + f" GHz, lock code {code:.2f}, {slope / 1e6:.3f} MHz a code, "
          f"Kdco {slope / TARGET_HZ * REF_PERIOD * 1e12:.2f} ps a code a cycle")
    for (_, cpu), value in zip(results, codes):
        print(f"cpu: preset_fit_{value} {cpu:.0f} s")
    return code, slope, offset, sum(cpu for _, cpu in results)


# transistor run

def transistor_deck(header, netlist, band, code, preset_fit=False):
    """The whole loop on transistors, with the reference moved onto the fb grid before release.

    The ring is kicked off its balanced point and the bank captures the preset code at 6 ns. A bench
    latch holds the time of the first fb edge after CAPTURE, and from SWITCH on the reference
    runs on that grid less the start error, so the first compared edge sees fb TRANSISTOR_START late.

    With preset_fit the same deck keeps the logic in reset and the reference on its first grid, and
    the preset code (even) and the next one alternate at every falling edge of ref, as the modulator
    does at a fraction of 1/2. It returns the window to measure instead of the stop time.
    """
    if preset_fit and code % 2:
        raise ValueError(f"the preset fit toggles the LSB of an even code, not {code}")
    step = 1 / (2 * TARGET_HZ * STEPS_PER_DCO_CYCLE)
    stop = SWITCH + 2e-9 + (TRANSISTOR_CYCLES + 1.6) * REF_PERIOD
    switch = 1.0 if preset_fit else SWITCH
    grid = f"({CAPTURE:.4e} + v(held) - {TRANSISTOR_START:.4e})"
    first = f"({grid} + {REF_PERIOD:.4e}*ceil(({SWITCH + 2e-9:.4e} - {grid})/{REF_PERIOD:.4e}))"
    phase = (f"u({switch:.4e}-time)*(time+4n)/{REF_PERIOD:.4e} + "
             f"u(time-{switch:.4e})*(time-{grid})/{REF_PERIOD:.4e}")
    rises = [6e-9 + index * REF_PERIOD for index in range(PRESET_SETTLE + PRESET_MEASURE + 1)]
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
        "bfirst first_edge 0 v=" + first,
    ]
    if preset_fit:
        falls = [rise + REF_PERIOD / 2 for rise in rises[:-1]]
        lines += ["vrst rst_a 0 0",
                  level_source("lsb", "lsb_a", [index % 2 for index in range(1, len(falls) + 1)], falls)]
        stop = rises[-1] + 0.3e-9
    else:
        lines += ["* reset released just after the first compared edge",
                  f"brst rst_a 0 v={{vdd}}*u(time - {first} - 1n)"]
    lines += logic_lines(band, code, "ref_logic", "rst_a", [f"up{k}_logic" for k in range(4)],
                         [f"dn{k}_logic" for k in range(4)], status_outputs(True),
                         lsb_node="lsb_a" if preset_fit else None)
    lines += top_instance(LOGIC_SIDE)
    lines += [
        f".option method=trap rshunt={RSHUNT}",
        ".control", "set num_threads=1",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata preset_{code}.dat v(ref_in) v(clk_out)" if preset_fit else
        "wrdata transistor.dat v(ref_in) v(fb) v(clk_out) i(vsupply) i(vsupply_cml) "
        "v(st_locked) v(st_tracking) v(st_d3) v(st_d2) v(st_d1) v(st_d0) v(first_edge) v(held)",
        "rusage all", ".endc", ".end",
    ]
    if preset_fit:
        return "\n".join(lines) + "\n", (rises[PRESET_SETTLE], rises[-1])
    return "\n".join(lines) + "\n", stop


def transistor_run(header, netlist, folder, band, code):
    deck, stop = transistor_deck(header, netlist, band, code)
    cpu = run_timed(deck, folder, "transistor", minutes=80)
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
    jitter = wave.period_jitter_pp(in_lock_periods(clk, ref, errors, LOCK_WINDOW))
    # time-weighted mean over the run after release: the solver's points crowd at the edges
    window = t > release_edge
    span = t[window][-1] - t[window][0]
    energy = np.trapezoid(-data[window, 7] * vdd - data[window, 9] * vdd_cml, t[window])
    power = float(energy / span)
    return {"errors": errors, "count": count, "signs": signs, "jitter": jitter, "power": power,
            "cpu_per_cycle": cpu / (stop / REF_PERIOD), "cycles": cycles}


def in_lock_periods(edges, ref, errors, window):
    """Periods of the output edges that lie inside reference cycles with both ends in lock.

    errors[k] is the phase error at ref[k]; a cycle counts when |error| is within the window at its
    start and at its end. No cycle in lock raises, because the jitter figure would mean nothing.
    """
    edges, ref, errors = (np.asarray(values, dtype=float) for values in (edges, ref, errors))
    if len(ref) != len(errors):
        raise ValueError("one phase error is needed for each reference edge")
    inside = np.isfinite(errors) & (np.abs(errors) <= window)
    periods = []
    for index in np.flatnonzero(inside[:-1] & inside[1:]):
        cycle = edges[(edges >= ref[index]) & (edges < ref[index + 1])]
        periods.extend(np.diff(cycle))
    if len(periods) < 2:
        raise ValueError("no reference cycle in lock, so no in-lock period jitter")
    return np.array(periods)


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
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", release


def settling_run(header, netlist, folder, band, code, slope, offset):
    deck, release = settling_deck(header, netlist, band, code, slope, offset)
    cpu = run_timed(deck, folder, "settling")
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
    return errors, cpu


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing: run make logic")
    began = time.monotonic()

    band, estimate, cpu_coarse = coarse_lock_point(header, netlist, folder)
    code, slope, offset, cpu_preset = preset_lock_point(header, netlist, folder, band, estimate)
    fitted = time.monotonic()

    # the two runs share nothing after the fit, so they go side by side
    (errors, cpu_settling), (data, release_edge, cpu_transistor, stop) = in_parallel(
        lambda: settling_run(header, netlist, folder, band, code, slope, offset),
        lambda: transistor_run(header, netlist, folder, band, code))
    figures = transistor_figures(data, release_edge, cpu_transistor, stop)
    done = time.monotonic()
    print(f"cpu: coarse fit {cpu_coarse:.0f} s, preset fit {cpu_preset:.0f} s, settling run "
          f"{cpu_settling:.0f} s, transistor run {cpu_transistor:.0f} s "
          f"({figures['cpu_per_cycle']:.1f} s a reference cycle at {STEPS_PER_DCO_CYCLE} points a DCO cycle)")
    print(f"wall: fit {(fitted - began) / 60:.1f} min, settling and transistor runs {(done - fitted) / 60:.1f} min")

    # each figure names its run
    print("run: start_error_ps and lock_cycles from the settling run (DCO fitted at this corner, exact "
          "divide by N, detector on transistors, logic in d_cosim)")
    print("run: count_errors, sign_errors, period_jitter_pp_ps (in-lock cycles only) and power_mw from the "
          f"transistor run ({figures['cycles']} reference cycles, every analog block on transistors)")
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
    ngspice.figure("cpu_minutes", (cpu_coarse + cpu_preset + cpu_settling + cpu_transistor) / 60)
    ngspice.figure("wall_minutes", (done - began) / 60)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
