"""Output path testbench: bias start-up, then the CML /2, converter and buffer at 3.2 and 1.6 GHz."""

import os
import sys

import numpy as np

from measure import ngspice, wave
from measure.ngspice import header_and_netlist, read_wrdata, run, run_folder

BIAS_OUTPUTS = ("ib_dco", "ib_div2", "ib_divcml", "ib_conv_out", "ib_conv_div")
POINTS_PER_CYCLE = 50


def clock_case(folder, header, netlist, label, frequency_hz, stop_ns):
    period = 1 / frequency_hz
    params = {"period": f"{period:.6e}", "tstep": f"{period / POINTS_PER_CYCLE:.4e}",
              "stop": f"{stop_ns}n", "settle": f"{stop_ns / 4}n"}
    case_folder = folder / label
    log = run(ngspice.deck("output_path_clock", header, netlist, params), case_folder, "clock")
    data = read_wrdata(case_folder / "wave.txt")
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

    log = run(ngspice.deck("output_path_startup", header, netlist), folder / "startup", "startup")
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
