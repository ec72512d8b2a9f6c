"""Writes doc/clock-stops.md from the log of `make clock-stops`."""

import math
import re
import sys
import textwrap
from pathlib import Path

from doc import runlog
from measure.mismatch import netlists
from measure.waves import MeasureError

DRAIN_LIMIT_V = 3.3
F0 = 403e6
HOLDS_NS = [0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
# 0.1 ns steps to 1.3 ns, then 0.03 ns steps over the 0.3 ns before the monitor's trip and past it;
# a hold of 0 is no dropout, and the hold table's first line is that burst
DROPOUT_HOLDS_NS = ([round(0.1 * step, 2) for step in range(1, 14)]
                    + [round(1.33 + 0.03 * step, 2) for step in range(20)] + [2.0])
WHOLE_PULSE_PS = 500
PHASES = [0, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.9]
TEMPERATURES = [85.0, -20.0]
FIGURES = ("vd_peak_v", "ivpa_peak_ma")
DROPOUT_FIGURES = ("vd_peak_v", "gate_min_ps")
FIXED = {"vdd": 1.32, "vpa": 0.84, "tclk_amp": 0.6}
PLAIN = ("signoff sim signoff/yamtep.toml fclkhi --corner ff_hot --samples 0 -j 2 --at temp=85,-20 "
         "--at vdd=1.32 --at vpa=0.84 --at tclk_amp=0.6")
COMMANDS = [
    f"{PLAIN} --at stop_phase=0.25 --at thold=" + ",".join(f"{hold:g}e-9" for hold in HOLDS_NS),
    f"{PLAIN} --at thold=0 --at stop_phase=" + ",".join(f"{phase:g}" for phase in PHASES),
    PLAIN.replace(" fclkhi ", " fdropout ") + " --at thold="
    + ",".join(f"{hold:g}e-9" for hold in DROPOUT_HOLDS_NS),
]
DROPOUT = "dropout"

RUN = re.compile(r"^(fclkhi|fdropout) (\w+)((?: \w+=\S+?)*): (.*)$")


def parse(text):
    """{(temp, thold in ns, stop_phase): figures, or the failure as a string} from signoff's lines.
    A dropout run's key has DROPOUT in place of the stop phase."""
    points = {}
    for line in text.splitlines():
        run = RUN.match(line)
        if not run or run.group(2) != "ff_hot":
            continue
        try:
            swept = {name: float(value) for name, value in
                     (word.split("=", 1) for word in run.group(3).split())}
        except ValueError:
            raise MeasureError(f"unreadable point in the log: {line[:160]}") from None
        if any(swept.get(name) != value for name, value in FIXED.items()):
            continue
        if run.group(1) == "fdropout":
            if not {"temp", "thold"} <= set(swept):
                continue
            key = (swept["temp"], round(swept["thold"] * 1e9, 6), DROPOUT)
            points[key] = runlog.figures(run.group(4), DROPOUT_FIGURES)
            continue
        if not {"temp", "thold", "stop_phase"} <= set(swept):
            continue
        key = (swept["temp"], round(swept["thold"] * 1e9, 6), swept["stop_phase"])
        points[key] = runlog.figures(run.group(4), FIGURES)
    if not points:
        raise MeasureError("no clock-stop runs in the log")
    return points


def low_phase_ns(hold_ns):
    """clk_p's time under zero: half a period plus the hold at its trough."""
    return 0.5e9 / F0 + hold_ns


def stop_level(phase):
    """clk_p where the sine stops, as a share of its amplitude, and the half it stops on."""
    level = math.sin(2 * math.pi * phase)
    if abs(level) < 1e-9:
        level = 0.0
    if phase % 0.5 == 0.25:
        half = "crest" if level > 0 else "trough"
    else:
        half = "falling" if math.cos(2 * math.pi * phase) < 0 else "rising"
    return level, half


def cells(entry):
    if isinstance(entry, str):
        return "- | -"
    if "gate_min_ps" in entry:
        return f"{entry['vd_peak_v']:.3f} | {entry['gate_min_ps']:.0f}"
    return f"{entry['vd_peak_v']:.3f} | {entry['ivpa_peak_ma']:.1f}"


def result(entries):
    if any(isinstance(entry, str) for entry in entries):
        return "miss: run failed"
    misses = []
    if any(entry["vd_peak_v"] > DRAIN_LIMIT_V for entry in entries):
        misses.append(f"drain over {DRAIN_LIMIT_V:g} V")
    if any(entry.get("gate_min_ps", WHOLE_PULSE_PS) < WHOLE_PULSE_PS for entry in entries):
        misses.append("a gate pulse cut")
    return "miss: " + ", ".join(misses) if misses else "within"


HEAD = ("85 C: drain peak (V) | 85 C: vpa current peak (mA) | -20 C: drain peak (V) | "
        "-20 C: vpa current peak (mA) | result |")
DROPOUT_HEAD = ("85 C: drain peak (V) | 85 C: shortest gate pulse (ps) | -20 C: drain peak (V) | "
                "-20 C: shortest gate pulse (ps) | result |")
RULE = "---|---|---|---|---|"


def table(points, keys, label):
    lines, failures = [], []
    for first, (hold, phase) in keys:
        entries = [points.get((temp, hold, phase), "no line for this point in the log")
                   for temp in TEMPERATURES]
        for temp, entry in zip(TEMPERATURES, entries):
            if isinstance(entry, str):
                failures.append(f"- {temp:g} C, {label(hold, phase)}: {entry[:160]}")
        lines.append(f"| {first} | " + " | ".join(cells(entry) for entry in entries) + f" | {result(entries)} |")
    return lines, failures


def hold_table(points, keys, label):
    """table() for a sweep of holds: each line starts with the hold and clk_p's low phase."""
    return table(points, [(f"{key[0]:g} | {low_phase_ns(key[0]):.2f}", key) for key in keys], label)


def highest(points, keys):
    ran = [(temp, key, points.get((temp,) + key)) for temp in TEMPERATURES for key in keys]
    ran = [(temp, key, entry) for temp, key, entry in ran if isinstance(entry, dict)]
    if not ran:
        return None
    return max(ran, key=lambda item: item[2]["vd_peak_v"])


def summary(points, keys, describe):
    top = highest(points, keys)
    if top is None:
        return "No run of this table gave figures."
    temp, key, entry = top
    text = f"The highest drain peak is {entry['vd_peak_v']:.3f} V, at {temp:g} C {describe(*key)}."
    ran = [points[(temp,) + key] for temp in TEMPERATURES for key in keys
           if isinstance(points.get((temp,) + key), dict)]
    pulses = [entry["gate_min_ps"] for entry in ran if "gate_min_ps" in entry]
    if pulses:
        text += f" The shortest gate pulse after a dropout is {min(pulses):.0f} ps."
    misses = sum(1 for temp in TEMPERATURES for key in keys
                 if not isinstance(points.get((temp,) + key), dict)
                 or points[(temp,) + key]["vd_peak_v"] > DRAIN_LIMIT_V
                 or points[(temp,) + key].get("gate_min_ps", WHOLE_PULSE_PS) < WHOLE_PULSE_PS)
    if misses:
        text += f" {misses} of {len(keys) * len(TEMPERATURES)} points are misses."
    else:
        text += f" Every point is at or under {DRAIN_LIMIT_V:g} V."
    return text


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def document(points, commit, netlist):
    hold_keys = [(hold, 0.25) for hold in HOLDS_NS]
    phase_keys = [(0.0, phase) for phase in PHASES]
    parts = [
        "# Clock stops at the fast corner",
        paragraph("This file is generated by `make clock-stops` (doc/clock_stops.py); do not edit it by hand."),
        paragraph(f"The figures come from the fclkhi and fdropout benches at commit {commit}, run {netlist}. The "
                  "clock runs at 403 MHz with 600 mV peak a side from 50 ohm, en stays high, and the "
                  "clock stops or drops out about 50 periods into the burst. All runs are at ff with vdd 1.32 V and "
                  "vpa 0.84 V, at 85 C and at -20 C. The drain peak is the highest voltage on either "
                  "drain over the run, and the vpa current peak the highest current from the drain "
                  f"supply into both RFCs. A point is within when both temperatures stay at or under "
                  f"the specification's {DRAIN_LIMIT_V:g} V. A run that failed is a miss."),
        paragraph("The runs are these. Each sets every row of the bench to the same point, so every "
                  "point runs once:"),
        "\n".join(f"- `{command}`" for command in COMMANDS),
    ]
    failed = []

    lines, failures = hold_table(points, hold_keys, lambda hold, phase: f"hold of {hold:g} ns")
    failed += failures
    parts += ["## Long low phase, then a stop high",
              paragraph("clk_p's sine stops at its trough for the hold given, so clk_p stays under zero "
                        "for half a period plus the hold, and clk_n over zero as long. The sine then "
                        "rises over half a period to its crest and stays there. The clock monitor ends "
                        "the burst once a receiver's output has held one level for about 3 ns at this "
                        "corner, so the longest holds are ended by the monitor."),
              "\n".join(["| hold (ns) | low phase of clk_p (ns) | " + HEAD, "|---|---|" + RULE] + lines),
              paragraph(summary(points, hold_keys, lambda hold, phase: f"after a hold of {hold:g} ns"))]

    def phase_first(phase):
        level, half = stop_level(phase)
        return f"{phase:g} | {level:+.2f}, {half}"

    lines, failures = table(points, [(phase_first(phase), key) for phase, key in zip(PHASES, phase_keys)],
                            lambda hold, phase: f"stop at {phase:g} of a period")
    failed += failures
    parts += ["## Stop at each phase of the sine",
              paragraph("Both sources stop where the sine stands at the given share of its last period, "
                        "counted from a rising zero crossing of clk_p, and hold that level. clk_n holds "
                        "the opposite level, so a stop at a zero crossing leaves both pins at 0 V, as a "
                        "disabled differential buffer would."),
              "\n".join(["| stop phase (period) | clk_p at the stop (share of the amplitude) | " + HEAD,
                         "|---|---|" + RULE] + lines),
              paragraph(summary(points, phase_keys, lambda hold, phase: f"for a stop at {phase:g} of a period"))]

    dropout_keys = [(hold, DROPOUT) for hold in DROPOUT_HOLDS_NS]
    lines, failures = hold_table(points, dropout_keys,
                                 lambda hold, phase: f"dropout with a hold of {hold:g} ns")
    failed += failures
    parts += ["## Long low phase, then the clock goes on",
              paragraph("The fdropout bench holds clk_p's sine at its trough for the hold given, about "
                        "50 periods into the burst, and both sines then go on from there, so the clock "
                        "comes back after a dropout that may be shorter than the monitor's trip. The "
                        "shortest gate pulse is the narrowest pulse on either switch's gate, at half its "
                        "own peak, from the period before the dropout to the end of the run. A pulse "
                        f"under {WHOLE_PULSE_PS} ps is one that an enable cut after it had begun, and a "
                        "miss."),
              "\n".join(["| hold (ns) | low phase of clk_p (ns) | " + DROPOUT_HEAD, "|---|---|" + RULE]
                        + lines),
              paragraph(summary(points, dropout_keys,
                                lambda hold, phase: f"after a dropout with a hold of {hold:g} ns"))]

    if failed:
        parts += ["## Failed runs", "\n".join(failed)]
    return "\n\n".join(parts) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m doc.clock_stops RUN_FOLDER DOC", file=sys.stderr)
        return 2
    try:
        text, commit = runlog.run_folder(argv[1])
        points = parse(text)
    except MeasureError as error:
        print(f"doc.clock_stops: {error}", file=sys.stderr)
        return 1
    root = Path(__file__).resolve().parents[1]
    Path(argv[2]).write_text(document(points, commit, netlists(root / "signoff" / "yamtep.toml")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
