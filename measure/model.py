"""Model bench: block runs on the switch core, the fit, and the Verilog-A switch against the transistor macro."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure import switch_fit, waves
from measure.switch_fit import CARRIER_HZ
from measure.waves import MeasureError

LOAD_OHM = 50.0          # benches/board.spice, rload
STEADY_CYCLES = 16
CHARGE_STEP = 0.05       # V, drain steps of the charge sweep
CS_DESIGN_PF = 5.45      # class-E Cs of 5.2 pF and 0.25 pF for the load circle, as drawn
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                           r"unable to open|no such (command|vector)|undefined parameter", re.I | re.M)


# DECKS
def expand(path, root, folder):
    """The deck's text with the project's .include files written out, and each co-simulated
    logic file linked into the run folder (ngspice lowers the case of a path in sim_args)."""
    lines = []
    for line in open(path).read().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and os.path.isfile(os.path.join(root, words[1])):
            lines += expand(os.path.join(root, words[1]), root, folder)
            continue
        match = re.search(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', line)
        if match:
            link = os.path.join(folder, os.path.basename(match[1]).lower())
            if os.path.lexists(link):
                os.remove(link)
            os.symlink(os.path.join(root, match[1]), link)
            line = line.replace(match[0], f'sim_args=["./{os.path.basename(link)}"')
        lines.append(line)
    return lines


def flat_core_nodes(text, netlist):
    """An extracted core has its inner nets flattened: xcore.xdrvp.s2 is then xcore.xdrvp_s2."""
    body = re.search(r"(?ims)^\.subckt core\b(.*?)^\.ends", netlist)
    if body is None:
        raise MeasureError("the netlist has no core")
    if re.search(r"(?im)^x\S*\s.*\sdrv\s*$", body[1]):
        return text
    return re.sub(r"(?i)(xcore\.)((?:x\w+\.)+)", lambda m: m[1] + m[2].replace(".", "_"), text)


def simulate(name, params, environment):
    """Run benches/NAME.spice in the run folder with the corner's header and netlist; returns the log."""
    root, folder = environment["root"], environment["folder"]
    lines = expand(os.path.join(root, "benches", f"{name}.spice"), root, folder)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = "\n".join([f"* {lines[0]}", f".include {environment['header']}", f".include {environment['netlist']}",
                      *body, *(f".param {key}={value:.9g}" for key, value in params.items()), ".end", ""])
    return run_deck(folder, name, flat_core_nodes(deck, environment["netlist_text"]))


def run_deck(folder, name, deck):
    """Write NAME.sp in the folder and run it there into NAME.log; any ngspice error raises."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    found = NGSPICE_ERROR.search(log)
    if done.returncode != 0 or found:
        line = log[found.start():].splitlines()[0].strip() if found else f"exit {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}: {line}")
    return log


# FIGURES OF A BOARD RUN
def board_figures(data, tstop, load=LOAD_OHM):
    period = 1.0 / CARRIER_HZ
    stop = tstop - 0.5 * period
    power, start = switch_fit.steady_power(data["time"], data["vout"], load, period, STEADY_CYCLES, stop)
    drain = waves.mean_over(data["time"], data["vpap"] * data["ipap"] + data["vpan"] * data["ipan"],
                            start, STEADY_CYCLES, period)
    if drain <= 0:
        raise MeasureError("drain supply power is not positive")
    keep = waves.window(data["time"], start, STEADY_CYCLES, period)
    return dict(pout_dbm=waves.dbm(power), eta_drain_pct=100 * power / drain, start=start,
                vd_peak_v=float(max(data["vdp"][keep].max(), data["vdn"][keep].max())))


def side_params(gate, charge, pulse, suffix):
    """The board deck's .param values of one side."""
    values = {key: gate[key] for key in ("ron", "rser", "von", "vt", "vs", "isat", "lam", "kq", "vq", "wq")}
    values.update({key: charge[key] for key in ("c0", "c1", "r0", "cx", "vk", "vw", "rx")})
    values.update({"glow": pulse["low"], "ghigh": pulse["high"], "gdelay": pulse["delay"],
                   "grise": pulse["rise"], "gfall": pulse["fall"], "gwidth": pulse["width"]})
    return {f"{key}_{suffix}": value for key, value in values.items()}


def compare(environment, board_stop=100e-9):
    period = 1.0 / CARRIER_HZ
    folder = environment["folder"]

    # TRANSISTOR MACRO
    simulate("model_macro", {}, environment)
    macro = waves.load(os.path.join(folder, "macro.txt"))
    macro_stop = float(macro["time"][-1])
    transistors = board_figures(macro, macro_stop)
    pulses = {side: switch_fit.gate_pulse(macro["time"], macro[f"g{side}"], period,
                                          transistors["start"], STEADY_CYCLES) for side in "pn"}

    # BLOCK RUNS ON THE CORE
    top = CHARGE_STEP * math.ceil(transistors["vd_peak_v"] / CHARGE_STEP + 1)
    simulate("model_core", {"vcmax": top, "vcstep": CHARGE_STEP}, environment)
    gate_run = waves.load(os.path.join(folder, "gate.txt"), scale="v-sweep")
    charge_run = waves.load(os.path.join(folder, "charge.txt"), scale="vdrain")
    vd = float(np.median(gate_run["vd"]))
    gates = {side: switch_fit.fit_gate(gate_run[f"vg{side}"], gate_run[f"id{side}"], vd) for side in "pn"}
    saturated = waves.load(os.path.join(folder, "gatesat.txt"), scale="v-sweep")
    vsat = float(np.median(saturated["vd"]))
    for side in "pn":
        drain_run = waves.load(os.path.join(folder, f"drain{side}.txt"), scale="v-sweep")
        gates[side].update(switch_fit.fit_saturation(gates[side], drain_run["v-sweep"], drain_run[f"id{side}"],
                                                     saturated[f"vg{side}"], saturated[f"id{side}"], vsat))
    charges = {side: switch_fit.fit_drain(charge_run["vdrain"], charge_run[f"cd{side}"], charge_run[f"gd{side}"])
               for side in "pn"}

    # MODEL SWITCHES ON THE BOARD
    params = {"tstop": board_stop}
    for side in "pn":
        params.update(side_params(gates[side], charges[side], pulses[side], side))
    simulate("model_board", params, environment)
    model = board_figures(waves.load(os.path.join(folder, "board.txt")), board_stop)

    figures = {
        "pout_macro_dbm": transistors["pout_dbm"],
        "pout_model_dbm": model["pout_dbm"],
        "pout_err_db": abs(model["pout_dbm"] - transistors["pout_dbm"]),
        "eta_drain_macro_pct": transistors["eta_drain_pct"],
        "eta_drain_model_pct": model["eta_drain_pct"],
        "vd_peak_macro_v": transistors["vd_peak_v"],
        "vd_peak_model_v": model["vd_peak_v"],
    }
    cs = {side: 1e12 * switch_fit.capacitance(charges[side], switch_fit.CS_AT_V) for side in "pn"}
    figures["cs_error_pct"] = max(100 * abs(value - CS_DESIGN_PF) / CS_DESIGN_PF for value in cs.values())
    for side in "pn":
        gate, charge, pulse = gates[side], charges[side], pulses[side]
        figures.update({
            f"ron_{side}_ohm": gate["ron"], f"rser_{side}_ohm": gate["rser"], f"vt_{side}_v": gate["vt"],
            f"vs_{side}_mv": 1e3 * gate["vs"], f"gate_fit_{side}_pct": gate["gate_fit_pct"],
            f"isat_{side}_ma": 1e3 * gate["isat"], f"lambda_{side}_per_v": gate["lam"],
            f"kq_{side}_a_per_v2": gate["kq"], f"vq_{side}_v": gate["vq"], f"wq_{side}_mv": 1e3 * gate["wq"],
            f"saturation_fit_{side}_pct": gate["saturation_fit_pct"],
            f"c0_{side}_pf": 1e12 * charge["c0"], f"c1_{side}_pf_per_v": 1e12 * charge["c1"],
            f"r0_{side}_ohm": charge["r0"], f"cx_{side}_pf": 1e12 * charge["cx"], f"vk_{side}_v": charge["vk"],
            f"vw_{side}_mv": 1e3 * charge["vw"], f"rx_{side}_ohm": charge["rx"], f"cs_{side}_pf": cs[side],
            f"charge_fit_{side}_pct": charge["charge_fit_pct"], f"loss_fit_{side}_pct": charge["loss_fit_pct"],
            f"gate_width_{side}_ps": 1e12 * pulse["width50"], f"gate_rise_{side}_ps": 1e12 * pulse["rise"],
            f"gate_fall_{side}_ps": 1e12 * pulse["fall"], f"gate_high_{side}_v": pulse["high"],
        })
    return figures


def environment_from(os_environ):
    names = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [name for name in names.values() if not os_environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    environment = {key: os_environ[name] for key, name in names.items()}
    environment["root"] = os.getcwd()
    environment["netlist_text"] = open(environment["netlist"]).read()
    return environment


def main(argv):
    return waves.report("measure.model", lambda: compare(environment_from(os.environ)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
