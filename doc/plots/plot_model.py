"""Datasheet plot from a model bench run: drain and load waveforms of the transistor macro and of the model board."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import model, waves


def steady_period(data, stop):
    """Two periods of the steady window, starting at a rising edge of gate p."""
    period = 1.0 / model.CARRIER_HZ
    start = stop - model.STEADY_CYCLES * period
    rises = waves.crossings(data["time"], data["gp"], 0.5 * data["gp"].max(), rising=True)
    first = rises[rises >= start][0]
    grid = np.linspace(first - 0.25 * period, first + 1.75 * period, 400)
    return grid - first, {name: np.interp(grid, data["time"], data[name]) for name in ("vdp", "vdn", "vout")}


def main(argv):
    run, corner, name = argv[1], argv[2], argv[3]
    macro = waves.load(os.path.join(run, "macro.txt"))
    board = waves.load(os.path.join(run, "board.txt"))
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for data, label, style in ((macro, "transistors", "-"), (board, "model", "--")):
        time, values = steady_period(data, data["time"][-1] - 0.5 / model.CARRIER_HZ)
        axis.plot(1e9 * time, values["vdp"], style, color="C0", label=f"dp, {label}")
        axis.plot(1e9 * time, values["vdn"], style, color="C1", label=f"dn, {label}")
        axis.plot(1e9 * time, values["vout"], style, color="C2", lw=0.8, label=f"load, {label}")
    axis.set_xlabel("time from the rise of gate p (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Model bench at {corner}, extracted core, {name}; doc/plots/plot_model.py", fontsize=7)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"model_waves_{corner}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
