"""Output power and drain efficiency of the model board against the drain supply and the load."""

import os
import subprocess
import sys

import numpy as np

from measure import model, waves
from measure.waves import MeasureError

VPA = np.round(np.arange(0.5, 0.9001, 0.05), 3)
LOAD = [25, 30, 35, 40, 45, 50, 60, 70, 80, 90, 100]
STOP = 100e-9


def run_board(folder, deck, overrides, tag):
    """The model run's board deck again, with overrides; returns its figures, or the error."""
    body = deck.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4]
    body += "\n" + "\n".join(f".param {key}={value:.9g}" for key, value in overrides.items())
    body = body.replace("wrdata board.txt", f"wrdata board_{tag}.txt") + "\n.end\n"
    path = os.path.join(folder, f"sweep_{tag}.sp")
    with open(path, "w") as handle:
        handle.write(body)
    done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    found = model.NGSPICE_ERROR.search(log)
    if done.returncode != 0 or found:
        return f"ngspice failed: {found[0].strip() if found else done.returncode}"
    try:
        return model.board_figures(waves.load(os.path.join(folder, f"board_{tag}.txt")), STOP)
    except MeasureError as error:
        return str(error)


def table(rows, name, unit):
    lines = [f"| {name} ({unit}) | output power (dBm) | drain efficiency (%) | drain peak (V) |", "|---|---|---|---|"]
    for value, result in rows:
        if isinstance(result, str):
            lines.append(f"| {value:g} | failed: {result} | | |")
        else:
            lines.append(f"| {value:g} | {result['pout_dbm']:.2f} | {result['eta_drain_pct']:.1f} | {result['vd_peak_v']:.2f} |")
    return lines


def plot(vpa_rows, load_rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for axis, rows, label in ((axes[0], vpa_rows, "vpa (V)"), (axes[1], load_rows, "load (ohm)")):
        good = [(value, result) for value, result in rows if not isinstance(result, str)]
        x = [value for value, _ in good]
        axis.plot(x, [result["pout_dbm"] for _, result in good], "o-", color="C0")
        axis.set_xlabel(label)
        axis.set_ylabel("output power (dBm)", color="C0")
        axis.grid(True, alpha=0.3)
        twin = axis.twinx()
        twin.plot(x, [result["eta_drain_pct"] for _, result in good], "s--", color="C1")
        twin.set_ylabel("drain efficiency (%)", color="C1")
    fig.suptitle("Verilog-A model at tt, parameters from the extracted core; doc/plots by measure/model_sweep.py",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m measure.model_sweep MODEL_RUN_FOLDER RUN_NAME REPORT PLOT", file=sys.stderr)
        return 2
    folder, run_name, report, picture = argv[1:]
    deck_path = os.path.join(folder, "model_board.sp")
    if not os.path.isfile(deck_path):
        print(f"measure.model_sweep: no model board deck in {folder}", file=sys.stderr)
        return 1
    deck = open(deck_path).read()

    vpa_rows = [(vpa, run_board(folder, deck, {"vpa": vpa, "tstop": STOP}, f"vpa{vpa:g}")) for vpa in VPA]
    load_rows = [(load, run_board(folder, deck, {"rload": load, "tstop": STOP}, f"load{load}")) for load in LOAD]

    lines = [
        "# Model sweeps",
        "",
        f"These curves come from the Verilog-A switch model (model/yamtep_sw.va) on the board, not from",
        f"transistors. Its parameters and gate timing are those that the model bench fitted at tt in {run_name},",
        "with the switch core taken from its extracted layout. Only the drain supply (vpa) or the load",
        "resistance of benches/board.spice is changed; the gate pulses and the board network stay as at tt,",
        "0.8 V and 50 ohm. `make model-sweeps` writes this file and doc/plots/model_sweeps.png.",
        "",
        "## Against the drain supply, 50 ohm",
        "",
        *table(vpa_rows, "vpa", "V"),
        "",
        "## Against the load, vpa 0.8 V",
        "",
        *table(load_rows, "load", "ohm"),
        "",
    ]
    failed = sum(isinstance(result, str) for _, result in vpa_rows + load_rows)
    if failed:
        lines += [f"{failed} points failed; they are listed above with the reason.", ""]
    with open(report, "w") as handle:
        handle.write("\n".join(lines))
    plot(vpa_rows, load_rows, picture)
    return 1 if failed == len(vpa_rows) + len(load_rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
