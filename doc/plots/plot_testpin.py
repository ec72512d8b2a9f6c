"""Datasheet plot from the testpin runs of a sign-off run: the test-pin reading against output power."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import testpin, waves

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def main(argv):
    runs, name = argv[1], argv[2]
    k = testpin.load_k()
    points = {}
    for folder in sorted(os.listdir(runs)):
        path = os.path.join(runs, folder, "testpin.txt")
        if os.path.isfile(path):
            points[folder] = testpin.figures(waves.load(path), k)
    missing = [corner for corner in CORNERS if corner not in points]
    if missing:
        print(f"plot_testpin: no testpin run at {', '.join(missing)} in {runs}", file=sys.stderr)
        return 1

    fig, axis = plt.subplots(figsize=(5, 3.6), dpi=100)
    samples = [value for folder, value in points.items() if "_sample_" in folder]
    if samples:
        axis.plot([s["vdiff_v"] for s in samples], [s["pout_dbm"] for s in samples], ".", color="0.6",
                  label=f"tt, {len(samples)} mismatch samples")
    for corner in CORNERS:
        value = points[corner]
        axis.plot(value["vdiff_v"], value["pout_dbm"], "o", label=corner)
    span = np.linspace(0.8 * min(p["vdiff_v"] for p in points.values()),
                       1.2 * max(p["vdiff_v"] for p in points.values()), 50)
    line = 20 * np.log10(span) + k
    axis.plot(span, line, "k-", lw=0.8, label=f"20 log(vdet - vrep) + {k:.2f} dB")
    axis.fill_between(span, line - 1, line + 1, color="0.9", label="1 dB limit")
    axis.set_xlabel("vdet - vrep on atest (V)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Test pin, extracted core, {name}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(os.path.dirname(os.path.abspath(__file__)), "testpin_corners.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
