"""Lock transient plot (doc/plots/lock_transient.png) from the loop bench's per-cycle phase errors.

Usage: python3 tools/plot_loop.py RUN_FOLDER [OUTPUT]
RUN_FOLDER is the loop bench's run folder, for example
build/signoff/rufous_tick.sim.loop/spec/loop/typical.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/plots/lock_transient.png")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, style in (("settling", "o-"), ("transistor", "s-")):
        errors = np.loadtxt(folder / f"{name}_errors.csv", ndmin=1)
        axis.plot(np.arange(len(errors)), errors, style, markersize=3, label=f"{name} run")
    axis.axhspan(-20, 20, color="0.9", label="lock window")
    axis.set_xlabel("reference cycle after reset release")
    axis.set_ylabel("phase error (ps), fb late > 0")
    axis.set_title(f"rufous-tick loop at 1.6 GHz ({folder.name}, schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
