"""Closed loop around the real logic with a behavioural DCO, divider and detector."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import logic_cosim
from measure import ngspice, wave

LIBRARY = Path.cwd() / logic_cosim.LIBRARY

PERIOD_NS = 10.0
RELEASE_NS = 30.0
CYCLES = 64
N_LOCK = 16
BAND_LOCK = 5
LOCK_CODE = 287.7          # fractional, so the modulator has work to do
PRESET_CODE = 287.4        # 0.3 code slow: 1.65 ps of drift a cycle
START_LAG_PS = 60.0        # fb late, in the same direction as the drift
STEP_PER_CODE = 0.000375   # relative frequency step of one code, bench dco at 1.6 GHz, typical
BAND_RATIO = 1.18
LSB_PS = 8.0
LOCK_WINDOW_PS = 20.0
REF_EDGE_PS = 40.0
DCO_START_NS = 2.0
REF_MID_PS = 22.0          # half the edge plus the 100 ohm and 20 fF behind the source


def deck(header):
    preset = logic_cosim.preset_bits(BAND_LOCK, PRESET_CODE, N_LOCK, 8)
    control = {"ref_in": "dref", "rst_n": "drst", "hold_acquisition": "d_lo", "track": "d_lo"}
    control.update({f"{side}{tap}": f"{side}{tap}" for side in ("up", "dn") for tap in range(4)})
    status = {bit: f"s{30 - index}" for index, bit in enumerate(logic_cosim.STATUS)}
    bank_bits = preset[:3] + preset[3:12]
    bank_names = ["b2", "b1", "b0"] + [f"c{index}" for index in range(8, -1, -1)]
    bank_status = [f"s{index}" for index in range(30, 18, -1)]

    lines = [
        "* rufous-tick behavioural loop around the logic in d_cosim",
        f".include {header}",
        f".param tref={PERIOD_NS}n tmid={REF_MID_PS}p",
        "",
        "* supplies and constant bits",
        "vsupply vdd 0 {vdd}",
        "vground gnd_a 0 0",
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "aconst [vdd gnd_a] [d_hi d_lo] to_digital",
        "",
        "* reference through a real source impedance, reset released just after a rising edge. The",
        "* first edge comes at 10 ns, once the logic has put out its presets for the bank to capture.",
        f"vref ref_src 0 pulse(0 {{vdd}} {{tref}} {REF_EDGE_PS}p {REF_EDGE_PS}p {{tref/2-{REF_EDGE_PS}p}} {{tref}})",
        "rref ref_src ref_in 100",
        "cref ref_in 0 20f",
        f"vrst rst_a 0 pwl(0 0 {RELEASE_NS + 0.1}n 0 {RELEASE_NS + 0.14}n {{vdd}})",
        "ain [ref_in rst_a] [dref drst] to_digital",
        "",
        "* detector: thermometer of the fb lag in ps, held from each reference edge",
        "blead lead 0 v=-v(lag)",
    ]
    for tap in range(4):
        lines.append(f".model over{tap} adc_bridge in_low={tap * LSB_PS} in_high={tap * LSB_PS} "
                     "rise_delay=10p fall_delay=10p")
    lines.append(".model pd_hold d_dff clk_delay=1.5n set_delay=100p reset_delay=100p rise_delay=50p "
                 "fall_delay=50p ic=0")
    lines.append("aup0 [lag] [ua0] over0")
    lines.append("aholdu0 ua0 dref null null up0 dn0 pd_hold")
    for tap in range(1, 4):
        lines.append(f"aup{tap} [lag] [ua{tap}] over{tap}")
        lines.append(f"adn{tap} [lead] [da{tap}] over{tap}")
        lines.append(f"aholdu{tap} ua{tap} dref null null up{tap} null pd_hold")
        lines.append(f"aholdd{tap} da{tap} dref null null dn{tap} null pd_hold")
    lines += [
        "",
        "* the logic",
        logic_cosim.instance(control, ["d_lo"] * 16, ["d_hi" if bit else "d_lo" for bit in preset], status,
                             LIBRARY),
        "",
        "* register bank of band and code, captured on the rising edge of ref",
        ".model bank_0 d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p ic=0",
        ".model bank_1 d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p ic=1",
    ]
    for name, source, start in zip(bank_names, bank_status, bank_bits):
        lines.append(f"abank_{name} {source} dref null null q_{name} null bank_{start}")
    analog = [f"q_{name}" for name in bank_names] + ["s18", "s17", "s16", "s15", "s10", "s9", "s8", "s7",
                                                     "s6", "s5"]
    lines += [
        ".model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p",
        f"aout [{' '.join(analog)}] [{' '.join('v_' + node for node in analog)}] to_analog",
        "",
        "* behavioural DCO and divider: lag integrates 1 - Tref f_dco / 2N, in ps. The DCO starts",
        "* once the presets have reached the bank and the divider, because XSPICE starts every bit at 0.",
        "bcode code 0 v=" + " + ".join(f"{2 ** index}*v(v_q_c{index})" for index in range(9)),
        "bband band 0 v=4*v(v_q_b2) + 2*v(v_q_b1) + v(v_q_b0)",
        "bdivide ndiv 0 v=u(v(v_s15)-0.5)*16 + (1-u(v(v_s15)-0.5))*"
        "(8 + 4*u(v(v_s18)-0.5) + 2*u(v(v_s17)-0.5) + u(v(v_s16)-0.5))",
        f"bdco fdco 0 v=3.2*pow({BAND_RATIO}, v(band)-{BAND_LOCK})*(1 + {STEP_PER_CODE}*(v(code)-{LOCK_CODE}))",
        f"blag 0 lag i=u(time-{DCO_START_NS}n)*(1 - {PERIOD_NS}*v(fdco)/(2*v(ndiv)))",
        f"clag lag 0 1p ic={START_LAG_PS}",
        "* fb clock drawn from the divided phase, rising where the phase is a whole cycle",
        "bfb fb 0 v={vdd}/2*(1 + tanh(20*sin(2*3.14159265358979*((time - tmid)/tref - v(lag)*1e-12/tref))))",
        "",
        "* logic status for the record",
        "bd2 d2 0 v=-8*v(v_s8) + 4*v(v_s7) + 2*v(v_s6) + v(v_s5)",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran 5p {RELEASE_NS + (CYCLES + 1) * PERIOD_NS}n 0 20p uic",
        "wrdata loop.dat v(ref_in) v(fb) v(lag) v(code) v(ndiv) v(v_s10) v(v_s9) v(d2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def per_cycle(t, value, edges, after):
    """The value a fixed time after each edge."""
    return np.interp(edges + after, t, value)


def main():
    header, _ = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing: run make logic")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck(header), folder, "loop_behavioural")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    data = ngspice.read_wrdata(folder / "loop.dat")
    t = data[:, 0]
    ref_in, fb, lag, code, ndiv = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    locked, tracking, d2 = data[:, 11], data[:, 13], data[:, 15]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    ref_edges = wave.crossings(t, ref_in, vdd / 2, "rise")
    fb_edges = wave.crossings(t, fb, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > (RELEASE_NS - 1) * 1e-9]
    errors_ps = wave.phase_errors(ref_edges, fb_edges) * 1e12
    cycles = len(errors_ps)
    if cycles < CYCLES:
        raise RuntimeError(f"only {cycles} reference cycles after reset")

    codes = per_cycle(t, code, ref_edges, 1e-9)
    lags = per_cycle(t, lag, ref_edges, 0.0)
    locks = per_cycle(t, locked, ref_edges, 1e-9) > 0.5
    gears = per_cycle(t, tracking, ref_edges, 1e-9) > 0.5
    samples = per_cycle(t, d2, ref_edges, 9e-9)
    if np.nanmax(np.abs(errors_ps - lags)) > 1.0:
        raise RuntimeError("fb edges and the integrated lag disagree by more than 1 ps")
    if np.any(np.abs(per_cycle(t, ndiv, ref_edges, 1e-9) - N_LOCK) > 0.01):
        raise RuntimeError("the divider setting left N = 16")

    print("cycle  error_ps  detector  code  locked  gear")
    for index in range(cycles):
        print(f"{index:5d}  {errors_ps[index]:8.2f}  {samples[index] / 2:8.1f}  {codes[index]:4.0f}"
              f"  {int(locks[index]):6d}  {'trk' if gears[index] else 'acq'}")
    print("code trajectory:", " ".join(f"{value:.0f}" for value in codes))
    print(f"mean code over the last 32 cycles: {codes[-32:].mean():.3f} (lock point {LOCK_CODE})")
    print(f"locked flag from cycle {int(np.argmax(locks))}" if locks.any() else "locked flag never set")

    ngspice.figure("start_error_ps", abs(errors_ps[0]))
    ngspice.figure("lock_cycles", wave.lock_cycles(errors_ps, LOCK_WINDOW_PS))
    ngspice.figure("settle_cycles", cycles - wave.lock_cycles(errors_ps, LOCK_WINDOW_PS))
    ngspice.figure("final_error_ps", float(np.max(np.abs(errors_ps[-20:]))))
    ngspice.figure("cpu_s", cpu_s)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        sys.exit(1)
