"""Writes doc/clock-stops.md from the log of `make clock-stops`."""

import math
import re
import sys
import textwrap
from pathlib import Path

from measure.mismatch import netlists
from measure.waves import MeasureError

DRAIN_LIMIT_V = 3.3
F0 = 403e6
HOLDS_NS = [0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
PHASES = [0, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.9]
TEMPERATURES = [85.0, -20.0]
FIGURES = ("vd_peak_v", "ivpa_peak_ma")
FIXED = {"vdd": 1.32, "vpa": 0.84, "tclk_amp": 0.6}
PLAIN = ("signoff sim signoff/yamtep.toml fclkhi --corner ff_hot --samples 0 -j 2 --at temp=85,-20 "
         "--at vdd=1.32 --at vpa=0.84 --at tclk_amp=0.6")
COMMANDS = [
    f"{PLAIN} --at stop_phase=0.25 --at thold=" + ",".join(f"{hold:g}e-9" for hold in HOLDS_NS),
    f"{PLAIN} --at thold=0 --at stop_phase=" + ",".join(f"{phase:g}" for phase in PHASES),
]

RUN = re.compile(r"^fclkhi (\w+)((?: \w+=\S+?)*): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def parse(text):
    """{(temp, thold in ns, stop_phase): figures, or the failure as a string} from signoff's lines."""
    points = {}
    for line in text.splitlines():
        run = RUN.match(line)
        if not run or run.group(1) != "ff_hot":
            continue
        try:
            swept = {name: float(value) for name, value in
                     (word.split("=", 1) for word in run.group(2).split())}
        except ValueError:
            raise MeasureError(f"unreadable point in the log: {line[:160]}") from None
        if any(swept.get(name) != value for name, value in FIXED.items()):
            continue
        if not {"temp", "thold", "stop_phase"} <= set(swept):
            continue
        key = (swept["temp"], round(swept["thold"] * 1e9, 6), swept["stop_phase"])
        figures = {}
        for part in run.group(3).split(", "):
            pair = PAIR.match(part)
            try:
                figures[pair.group(1)] = float(pair.group(2))
            except (AttributeError, ValueError):
                figures = None
                break
        if figures and all(figure in figures for figure in FIGURES):
            points[key] = figures
        else:
            points[key] = run.group(3).strip()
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
    return f"{entry['vd_peak_v']:.3f} | {entry['ivpa_peak_ma']:.1f}"


def result(entries):
    if any(isinstance(entry, str) for entry in entries):
        return "miss: run failed"
    if any(entry["vd_peak_v"] > DRAIN_LIMIT_V for entry in entries):
        return f"miss: drain over {DRAIN_LIMIT_V:g} V"
    return "within"


HEAD = ("85 C: drain peak (V) | 85 C: vpa current peak (mA) | -20 C: drain peak (V) | "
        "-20 C: vpa current peak (mA) | result |")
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
    misses = sum(1 for temp in TEMPERATURES for key in keys
                 if not isinstance(points.get((temp,) + key), dict)
                 or points[(temp,) + key]["vd_peak_v"] > DRAIN_LIMIT_V)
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
        paragraph(f"The figures come from the fclkhi bench at commit {commit}, run {netlist}. The "
                  "clock runs at 403 MHz with 600 mV peak a side from 50 ohm, en stays high, and the "
                  "clock stops about 50 periods into the burst. Both runs are at ff with vdd 1.32 V and "
                  "vpa 0.84 V, at 85 C and at -20 C. The drain peak is the highest voltage on either "
                  "drain over the run, and the vpa current peak the highest current from the drain "
                  f"supply into both RFCs. A point is within when both temperatures stay at or under "
                  f"the specification's {DRAIN_LIMIT_V:g} V. A run that failed is a miss."),
        paragraph("The runs are these. Each sets every row of the bench to the same point, so every "
                  "point runs once:"),
        "\n".join(f"- `{command}`" for command in COMMANDS),
    ]
    failed = []

    lines, failures = table(points, [(f"{hold:g} | {low_phase_ns(hold):.2f}", key)
                                     for hold, key in zip(HOLDS_NS, hold_keys)],
                            lambda hold, phase: f"hold of {hold:g} ns")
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

    if failed:
        parts += ["## Failed runs", "\n".join(failed)]
    return "\n\n".join(parts) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m doc.clock_stops RUN_FOLDER DOC", file=sys.stderr)
        return 2
    run = Path(argv[1])
    try:
        log = run / "sim.log"
        if not log.is_file():
            raise MeasureError(f"no {log}")
        points = parse(log.read_text(errors="replace"))
    except MeasureError as error:
        print(f"doc.clock_stops: {error}", file=sys.stderr)
        return 1
    commit = (run / "commit").read_text().strip() if (run / "commit").is_file() else "unknown"
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    root = Path(__file__).resolve().parents[1]
    Path(argv[2]).write_text(document(points, commit, netlists(root / "signoff" / "yamtep.toml")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
