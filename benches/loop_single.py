"""The single long run at typical (make loop-single): the whole loop on transistors from a 50 ps
start error until it has settled and held within 20 ps for 20 reference cycles."""

import sys

import numpy as np

from benches import loop
from benches import model as model_bench
from measure import model as model_measure
from measure import ngspice, wave

CYCLES = 40                 # the settling run holds within 20 ps from its fourth cycle at every corner
HELD = 20
FIT_WORKERS = 3
# The first compare reads about 7.5 ps under the deck's start at typical (loop bench, transistor
# run), so the deck asks for more to leave at least 40 ps at the first compared edge.
START_ERROR = 57.5e-12


def settled(errors, window=loop.LOCK_WINDOW, held=HELD):
    """First cycle from which the error stays within the window to the end, and the cycles held.

    A run that ends out of the window, or holds fewer than held cycles, raises.
    """
    count = wave.lock_cycles(errors, window)
    if count < held:
        raise RuntimeError(f"held within {window * 1e12:.0f} ps for {count} cycles at the end, not {held}")
    return len(errors) - count, count


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    model_bench.model_binary()
    if not loop.LIBRARY.is_file():
        raise RuntimeError(f"{loop.LIBRARY} is missing: run make logic")

    params, curve = model_bench.fit(header, netlist, folder / "fit", noise=False, moduli=(16,),
                                    workers=FIT_WORKERS)
    keeper = model_bench.calibrated_keeper(params, curve, folder)
    band, code, slope, offset, cpu_preset = loop.preset(header, netlist, folder, curve, keeper)
    data, release_edge, cpu, stop = loop.transistor_run(header, netlist, folder, band, code, keeper,
                                                        loop.table_gain(slope), start=START_ERROR,
                                                        cycles=CYCLES)
    zero = model_bench.detector_offset(model_measure.read_parameters(params), keeper)
    figures = loop.transistor_figures(data, release_edge, cpu, stop, zero)
    np.savetxt(folder / "single_errors.csv", figures["errors"] * 1e12, fmt="%.3f",
               header="single long run: phase error (ps) each reference cycle")

    print(f"run: one transistor run of {figures['cycles']} reference cycles at typical, every analog block on "
          f"transistors (schematic), keeper code {keeper}, preset band {band} code {code:.2f}, "
          f"{loop.STEPS_PER_DCO_CYCLE} points a DCO cycle")
    ngspice.figure("start_error_ps", abs(figures["errors"][0]) * 1e12)
    ngspice.figure("count_errors", figures["count"])
    ngspice.figure("sign_errors", figures["signs"])
    ngspice.figure("period_jitter_pp_ps", figures["jitter"] * 1e12)
    ngspice.figure("power_mw", figures["power"] * 1e3)
    ngspice.figure("cpu_s_per_cycle", figures["cpu_per_cycle"])
    if abs(figures["errors"][0]) < 40e-12:
        raise RuntimeError(f"the first compared error is {figures['errors'][0] * 1e12:.1f} ps, under 40 ps")
    first, held = settled(figures["errors"])
    ngspice.figure("settled_cycle", first)
    ngspice.figure("held_cycles", held)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"loop_single: {error}", file=sys.stderr)
        sys.exit(1)
