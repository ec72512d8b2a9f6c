"""Writes doc/clock-range.md and doc/plots/clock_range.png from the log of `make clock-range`."""

import math
import re
import sys
import textwrap
from pathlib import Path

from doc import runlog
from measure.mismatch import netlists
from measure.waves import MeasureError

DRAIN_LIMIT_V = 3.3
LIMIT_SHARE = 0.5          # row ontime_no_cut
FREQUENCIES_MHZ = [360, 370, 380, 390, 403, 415, 428, 440]
HARMONICS = [0.0, 0.0794, 0.1645]
STEPS_DEG = [90, 180]
FREQUENCY_CORNER = "ff_cold_top"
DUTY_CORNERS = {"ss_cold": "ss_cold (ss, -20 C, vdd 1.08 V, vpa 0.76 V)",
                "ff_cold_top": "ff_cold_top (ff, -20 C, vdd 1.32 V, vpa 0.84 V)"}
STEP_CORNERS = {"ff_cold_top": "ff_cold_top (ff, -20 C, vdd 1.32 V, vpa 0.84 V)",
                "ff_hot": "ff_hot (ff, 85 C, vdd 1.32 V, vpa 0.84 V)"}
FIGURES = ("vd_peak_v", "vdp_steady_peak_v", "vdn_steady_peak_v", "pout_dbm", "lim_high_min",
           "gate_min_settled_ps")
PLAIN = "signoff sim benches/crossings.toml pa --samples 0 -j 2 --at lpull=0 --at lphase=0"
COMMANDS = [
    f"{PLAIN} --corner ff_cold_top --at temp=-20 --at fclk=360e6,370e6,380e6,390e6,403e6,415e6,428e6,440e6",
    f"{PLAIN} --corner ss_cold,ff_cold_top --at temp=-20 --at h2=0,0.0794,0.1645",
    f"{PLAIN} --corner ff_cold_top --at temp=-20 --at pstep=90,180",
    f"{PLAIN} --corner ff_hot --at temp=85 --at pstep=90,180",
]
FIXED = {"lpull": 0.0, "lphase": 0.0}    # the plain load; temp is each corner's own

RUN = re.compile(r"^pa (\w+)((?: \w+=\S+?)*): (.*)$")


def parse(text):
    """{(corner, parameter, value): figures, or the failure as a string} from signoff's lines."""
    points = {}
    for line in text.splitlines():
        run = RUN.match(line)
        if not run:
            continue
        swept = {name: float(value) for name, value in
                 (word.split("=", 1) for word in run.group(2).split())}
        if any(swept.pop(name, value) != value for name, value in FIXED.items()):
            continue
        swept.pop("temp", None)
        if len(swept) != 1:
            continue
        (name, value), = swept.items()
        points[(run.group(1), name, value)] = runlog.figures(run.group(3), FIGURES)
    if not points:
        raise MeasureError("no clock-range runs in the log")
    return points


def duty(level):
    """Duty of either side at the source, with the harmonic at phase 0, in percent.

    sin x + h cos 2x crosses zero where sin x = (1 - sqrt(1 + 8 h^2)) / (4 h).
    """
    if level == 0:
        return 50.0
    crossing = (1 - math.sqrt(1 + 8 * level * level)) / (4 * level)
    return 100 * (0.5 + math.asin(-crossing) / math.pi)


def harmonic_dbc(level):
    return "none" if level == 0 else f"{20 * math.log10(level):.1f}"


def point(points, corner, name, value):
    return points.get((corner, name, value), "no line for this point in the log")


def result_of(entry):
    if isinstance(entry, str):
        return "miss: run failed"
    misses = []
    if entry["vd_peak_v"] > DRAIN_LIMIT_V:
        misses.append(f"drain over {DRAIN_LIMIT_V:g} V")
    if entry["lim_high_min"] < LIMIT_SHARE:
        misses.append(f"lim under {LIMIT_SHARE:g} vdd")
    return "miss: " + ", ".join(misses) if misses else "within"


def cells(entry):
    if isinstance(entry, str):
        return "- | - | - | - | - | miss: run failed |"
    steady = max(entry["vdp_steady_peak_v"], entry["vdn_steady_peak_v"])
    return (f"{entry['vd_peak_v']:.3f} | {steady:.3f} | {entry['pout_dbm']:.2f} | "
            f"{entry['gate_min_settled_ps']:.0f} | {entry['lim_high_min']:.3f} | {result_of(entry)} |")


FIGURE_HEAD = ("drain peak (V) | steady drain peak (V) | output power (dBm) | shortest gate pulse (ps) | "
               "lowest lim (share of vdd) | result |")
FIGURE_RULE = "---|---|---|---|---|---|"


def frequency_table(points):
    lines = ["| clock (MHz) | " + FIGURE_HEAD, "|---|" + FIGURE_RULE]
    failures = []
    for megahertz in FREQUENCIES_MHZ:
        entry = point(points, FREQUENCY_CORNER, "fclk", megahertz * 1e6)
        if isinstance(entry, str):
            failures.append(f"- {FREQUENCY_CORNER}, {megahertz} MHz: {entry[:160]}")
        lines.append(f"| {megahertz} | " + cells(entry))
    return lines, failures


def duty_table(points, corner):
    lines = ["| h2 (share of the amplitude) | second harmonic (dBc) | duty (%) | " + FIGURE_HEAD,
             "|---|---|---|" + FIGURE_RULE]
    failures = []
    for level in HARMONICS:
        entry = point(points, corner, "h2", level)
        if isinstance(entry, str):
            failures.append(f"- {corner}, h2 = {level:g}: {entry[:160]}")
        lines.append(f"| {level:g} | {harmonic_dbc(level)} | {duty(level):.2f} | " + cells(entry))
    return lines, failures


def step_table(points):
    lines = ["| corner | step (deg) | " + FIGURE_HEAD, "|---|---|" + FIGURE_RULE]
    failures = []
    for corner in STEP_CORNERS:
        for degrees in STEPS_DEG:
            entry = point(points, corner, "pstep", degrees)
            if isinstance(entry, str):
                failures.append(f"- {corner}, step of {degrees:+d} deg: {entry[:160]}")
            lines.append(f"| {corner} | {degrees:+d} | " + cells(entry))
    return lines, failures


def within(entry):
    return result_of(entry) == "within"


def frequency_summary(points):
    entries = {megahertz: point(points, FREQUENCY_CORNER, "fclk", megahertz * 1e6)
               for megahertz in FREQUENCIES_MHZ}
    center = FREQUENCIES_MHZ.index(403)
    if not within(entries[403]):
        return "The run at 403 MHz itself is not within its limits."
    low = high = center
    while low > 0 and within(entries[FREQUENCIES_MHZ[low - 1]]):
        low -= 1
    while high < len(FREQUENCIES_MHZ) - 1 and within(entries[FREQUENCIES_MHZ[high + 1]]):
        high += 1
    text = (f"Every point from {FREQUENCIES_MHZ[low]} to {FREQUENCIES_MHZ[high]} MHz is within both "
            f"limits.")
    if low > 0:
        below = FREQUENCIES_MHZ[low - 1]
        text += f" The next lower point, {below} MHz, is out ({result_of(entries[below])})."
    if high < len(FREQUENCIES_MHZ) - 1:
        above = FREQUENCIES_MHZ[high + 1]
        text += f" The next higher point, {above} MHz, is out ({result_of(entries[above])})."
    return text


def duty_summary(points, corner):
    entries = [(level, point(points, corner, "h2", level)) for level in HARMONICS]
    passed = 0
    for _, entry in entries:
        if not within(entry):
            break
        passed += 1
    if passed == 0:
        return "The plain clock is not within its limits here."
    level = HARMONICS[passed - 1]
    text = f"Every point up to {duty(level):.2f}% duty (h2 = {level:g}) is within both limits."
    if passed < len(entries):
        level, entry = entries[passed]
        text += f" The {duty(level):.2f}% point is out ({result_of(entry)})."
    return text


def step_summary(points):
    sentences = []
    for corner in STEP_CORNERS:
        ran = [(degrees, point(points, corner, "pstep", degrees)) for degrees in STEPS_DEG]
        ran = [(degrees, entry) for degrees, entry in ran if not isinstance(entry, str)]
        if not ran:
            sentences.append(f"No step run at {corner} gave figures.")
            continue
        degrees, entry = max(ran, key=lambda item: item[1]["vd_peak_v"])
        sentences.append(f"At {corner} the highest drain peak is {entry['vd_peak_v']:.3f} V, after the "
                         f"step of {degrees:+d} deg.")
    return " ".join(sentences)


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def document(points, commit, netlist):
    parts = [
        "# Clock range of the pa burst",
        paragraph("This file is generated by `make clock-range` (doc/clock_range.py); do not edit it by hand."),
        paragraph(f"The figures come from the pa burst at commit {commit}, run {netlist}. The board stays "
                  "tuned for 403 MHz while the clock moves, and the burst keeps its length in clock "
                  "periods. The drain peak is the highest voltage on either drain over the whole "
                  "burst, and the steady drain peak the highest over the 40 periods before en falls. "
                  "Output power is the mean over those periods. The lowest lim is the lowest level of "
                  "lim_p and lim_n, as a share of vdd, while the side's clock is high, from vdrv "
                  "settled to the stop (row ontime_no_cut). A point is within when the drain peak is at "
                  f"or under the specification's {DRAIN_LIMIT_V:g} V and the lowest lim at or above "
                  f"{LIMIT_SHARE:g}, so that the limit cuts no normal pulse. A run that failed is a "
                  "miss."),
        paragraph("The runs are these. Each sets the plain 50 ohm load and the corner's own "
                  "temperature over the pa rows' load-pull points, so every point runs once:"),
        "\n".join(f"- `{command}`" for command in COMMANDS),
    ]
    failed = []

    lines, failures = frequency_table(points)
    failed += failures
    parts += ["## Clock frequency",
              paragraph("The clock moves from 360 to 440 MHz at ff, -20 C with the top supplies "
                        "(vdd 1.32 V, vpa 0.84 V), with both sides at 50% duty."),
              "\n".join(lines), paragraph(frequency_summary(points))]

    parts += ["## Clock duty",
              paragraph("A common-mode second harmonic of h2 times the fundamental's amplitude is added "
                        "to both clock inputs at the source, at the phase that peaks at the "
                        "fundamental's zero crossings. It widens the high phase of both sides to the duty "
                        "given, taken at the source, so both receivers' outputs are high together around "
                        "each crossing.")]
    for corner, title in DUTY_CORNERS.items():
        lines, failures = duty_table(points, corner)
        failed += failures
        parts += [f"### {title}", "\n".join(lines), paragraph(duty_summary(points, corner))]

    lines, failures = step_table(points)
    failed += failures
    parts += ["## Phase step while sending",
              paragraph("The clock's phase steps by the given angle at 40.5 periods (100.5 ns), a "
                        "falling crossing of clk_p after the wake, over 50 ps. A positive step advances "
                        "the clock. A step of 180 deg there holds clk_p high and clk_n low for half a "
                        "period more, and a step of +90 deg shortens the next low phase of clk_p and high "
                        "phase of clk_n to a quarter period. The on-time limit may end the lengthened "
                        "phase, so the lowest lim leaves out the high phases that begin from one period "
                        "before the step to two after it. The wake is measured before the step."),
              "\n".join(lines), paragraph(step_summary(points))]

    if failed:
        parts += ["## Failed runs", "\n".join(failed)]
    return "\n\n".join(parts) + "\n"


def plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(7, 2.8), dpi=90)
    ran = [(megahertz, point(points, FREQUENCY_CORNER, "fclk", megahertz * 1e6)) for megahertz in FREQUENCIES_MHZ]
    ran = [(megahertz, entry) for megahertz, entry in ran if not isinstance(entry, str)]
    axes[0].plot([megahertz for megahertz, _ in ran], [entry["vd_peak_v"] for _, entry in ran], "o-",
                 markersize=4, label="ff, -20 C, top supplies")
    axes[0].axhline(DRAIN_LIMIT_V, color="red", lw=0.8, label="3.3 V limit")
    axes[0].set_xlabel("clock frequency (MHz)")
    axes[0].set_ylabel("drain peak (V)")
    for (corner, title), marker in zip(DUTY_CORNERS.items(), ("o-", "s--")):
        ran = [(level, point(points, corner, "h2", level)) for level in HARMONICS]
        ran = [(level, entry) for level, entry in ran if not isinstance(entry, str)]
        axes[1].plot([duty(level) for level, _ in ran], [entry["lim_high_min"] for _, entry in ran], marker,
                     markersize=4, label=corner)
    axes[1].axhline(LIMIT_SHARE, color="red", lw=0.8, label="no-cut limit")
    axes[1].set_xlabel("clock duty at the source (%)")
    axes[1].set_ylabel("lowest lim while clock high (/vdd)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    fig.suptitle("pa burst, board tuned for 403 MHz, extracted core; generated by doc/clock_range.py",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m doc.clock_range RUN_FOLDER DOC PLOT", file=sys.stderr)
        return 2
    try:
        text, commit = runlog.run_folder(argv[1])
        points = parse(text)
    except MeasureError as error:
        print(f"doc.clock_range: {error}", file=sys.stderr)
        return 1
    root = Path(__file__).resolve().parents[1]
    Path(argv[2]).write_text(document(points, commit, netlists(root / "signoff" / "yamtep.toml")))
    plot(points, argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
