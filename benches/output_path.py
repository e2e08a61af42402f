"""Output path testbench: bias start-up, then the CML /2, converter and buffer at 3.2 and 1.6 GHz."""

import os
import sys

import numpy as np

from measure import ngspice, wave
from measure.ngspice import header_and_netlist, read_wrdata, run, run_folder

BIAS_OUTPUTS = ("ib_dco", "ib_div2", "ib_divcml", "ib_conv_out", "ib_conv_div")
POINTS_PER_CYCLE = 50


def startup_deck(header, netlist):
    senses = "\n".join(f"vs_{name} {name} {name}_load 0\nxd_{name} {name}_load {name}_load 0 0 "
                       f"sg13_lv_nmos w=2u l=0.5u ng=1 m=1" for name in BIAS_OUTPUTS)
    measures = "\n".join(f"meas tran i_{name} avg i(vs_{name}) from=9u to=10u" for name in BIAS_OUTPUTS)
    return f"""* bias cell start-up from a ramped supply
.include {header}
.include {netlist}

* supply ramps over 5 us; each output feeds a served block's mirror diode
vcml vdd_cml 0 pwl(0 0 5u {{vdd_cml}})
x1 vdd_cml 0 {' '.join(BIAS_OUTPUTS)} bias_cell
{senses}

.option method=trap
.control
tran 5n 10u
{measures}
meas tran i_total avg i(vcml) from=9u to=10u
meas tran t_started when i(vs_ib_dco)=40u cross=1
.endc
"""


def clock_deck(header, netlist, frequency_hz, stop_ns, wave_file):
    period = 1 / frequency_hz
    step = period / POINTS_PER_CYCLE
    return f"""* output path at {frequency_hz / 1e9:g} GHz
.include {header}
.include {netlist}

* one source a block, for its own power
vcml vdd_cml 0 {{vdd_cml}}
vcml_div2 vdd_cml_div2 0 {{vdd_cml}}
vdd_conv vdd_conv 0 {{vdd}}
vdd_buf vdd_buf 0 {{vdd}}
vcml_divider vdd_cml_divider 0 {{vdd_cml}}
vdd_divider vdd_divider 0 {{vdd}}

* bias cell; the DCO's share goes to a bench diode
xbias vdd_cml 0 ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div bias_cell
xdco_diode ib_dco ib_dco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* DCO stand-in: 0.3 V CML levels with 30 ps edges behind 500 ohm
vsp sp 0 pulse({{vdd_cml-0.3}} {{vdd_cml}} 0 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
vsn sn 0 pulse({{vdd_cml}} {{vdd_cml-0.3}} 0 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rsp sp clkp 500
rsn sn clkn 500

* /2 loaded by the output converter and the divider's first cell, dividing by 2
xdiv2 vdd_cml_div2 0 ib_div2 clkp clkn outp outn cml_divide2
xconv vdd_conv vdd_cml 0 ib_conv_out outp outn clk_cmos cml_to_cmos
xdivider vdd_divider vdd_cml_divider 0 ib_divcml outp outn 0 0 divider_p divider_n divider_cml_cell

* the divider's converter hangs on the divider, so its bias goes to a bench diode
xconv_div_diode ib_conv_div ib_conv_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* buffer into the tile load
xbuf vdd_buf 0 clk_cmos clk_out output_buffer
ctile_near clk_out 0 0.25p
rtile clk_out tile_far 50
ctile_far tile_far 0 0.25p

.option method=trap
.control
tran {step:.4e} {stop_ns}n
meas tran i_div2 avg i(vcml_div2) from={stop_ns / 4}n to={stop_ns}n
meas tran i_conv avg i(vdd_conv) from={stop_ns / 4}n to={stop_ns}n
meas tran i_buf avg i(vdd_buf) from={stop_ns / 4}n to={stop_ns}n
meas tran i_cml avg i(vcml) from={stop_ns / 4}n to={stop_ns}n
wrdata {wave_file} v(clk_out) v(outp) v(outn) v(xdiv2.tail1) v(divider_p) v(divider_n)
.endc
"""


def clock_case(folder, header, netlist, label, frequency_hz, stop_ns):
    wave_file = f"wave_{label}.txt"
    log = run(clock_deck(header, netlist, frequency_hz, stop_ns, wave_file), folder, f"clock_{label}")
    data = read_wrdata(folder / wave_file)
    settled = data[:, 0] > stop_ns * 1e-9 / 4
    t = data[settled, 0]

    # wrdata repeats the time column before every vector
    clk_out, outp, outn, tail, divider_p, divider_n = (data[settled, column] for column in range(1, 13, 2))

    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    vdd_cml = float(os.environ["SIGNOFF_VDD_CML"])
    div2_mw = -ngspice.value(log, "i_div2") * vdd_cml * 1e3
    conv_mw = -ngspice.value(log, "i_conv") * vdd * 1e3
    buffer_mw = -ngspice.value(log, "i_buf") * vdd * 1e3
    return {
        f"out_{label}_ghz": wave.frequency(t, clk_out, level, skip_cycles=1) / 1e9,
        f"duty_{label}_pct": 100 * wave.duty_cycle(t, clk_out, level),
        f"swing_{label}_v": float(np.max(clk_out) - np.min(clk_out)),
        f"rise_{label}_ps": wave.transition_time(t, clk_out, 0.1 * vdd, 0.9 * vdd, "rise") * 1e12,
        f"fall_{label}_ps": wave.transition_time(t, clk_out, 0.1 * vdd, 0.9 * vdd, "fall") * 1e12,
        f"div2_swing_{label}_v": float(np.max(outp - outn)),
        f"tail_min_{label}_v": float(np.min(tail)),
        f"divider_load_{label}_ghz": wave.frequency(t, divider_p - divider_n, 0.0, skip_cycles=1) / 1e9,
        f"div2_{label}_mw": div2_mw,
        f"conv_{label}_mw": conv_mw,
        f"buffer_{label}_mw": buffer_mw,
        f"vdd_{label}_ma": -(ngspice.value(log, "i_conv") + ngspice.value(log, "i_buf")) * 1e3,
        f"vdd_cml_{label}_ma": -(ngspice.value(log, "i_div2") + ngspice.value(log, "i_cml")) * 1e3,
    }


def main():
    header, netlist = header_and_netlist()
    folder = run_folder()
    figures = {}

    log = run(startup_deck(header, netlist), folder, "startup")
    currents = [ngspice.value(log, f"i_{name}") * 1e6 for name in BIAS_OUTPUTS]
    figures["bias_min_ua"] = min(currents)
    figures["bias_max_ua"] = max(currents)
    figures["bias_total_ua"] = -ngspice.value(log, "i_total") * 1e6
    figures["bias_start_us"] = ngspice.value(log, "t_started") * 1e6

    figures.update(clock_case(folder, header, netlist, "3g2", 3.2e9, 16))
    figures.update(clock_case(folder, header, netlist, "1g6", 1.6e9, 24))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
