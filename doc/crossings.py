"""Writes doc/crossings.md from the output of `make crossings` or `make crossings-faults`."""

import os
import re
import sys
import textwrap
import tomllib

from measure.waves import MeasureError

BLOCKS = {
    "rx": "clkrx", "rxloop": "clkrx", "seq": "seq", "seqref": "seq", "sw": "core (stack)",
    "drv": "core (driver)", "det": "envdet, atmux", "pa": "whole macro",
}
FAULTS = {
    "fclkhi": "the clock stops with clk_p high while sending",
    "fclklo": "the clock stops with clk_p low while sending",
    "fclkone": "clk_p stops high while clk_n runs",
    "fstopen": "the clock stops while sending, then en falls",
    "fendrop": "en falls at a chosen phase of the period (phase, in periods)",
    "fclken": "the clock stops (level 1 with clk_p high, -1 low) and en falls tlead later",
    "frestart": "the clock stops for gap periods with en high and comes back at phase "
                "(0 the same, 0.5 the opposite), tclk_amp a side",
}
CROSSINGS = {
    "ss_cold_top": "slow, cold, top supplies (vdd 1.32 V, vpa 0.84 V)",
    "ff_hot_low": "fast, hot, low supplies (vdd 1.08 V, vpa 0.76 V)",
    "ss_bcs": "slow devices, best-case res and cap, 27 C",
    "ff_wcs": "fast devices, worst-case res and cap, 27 C",
    "ss_cold_low_vdd": "slow, cold, low driver rail, top drain supply (vdd 1.08 V, vpa 0.84 V)",
    "ff_cold_top": "fast, cold, top supplies (vdd 1.32 V, vpa 0.84 V)",
}
FAULT_CROSSINGS = ["ss_cold_top", "ss_cold_low_vdd", "ff_cold_top"]
DRAIN_LIMIT_V = 3.3      # the specification's limit on the cascode drain
DRAIN = "vd_peak_v"
UNITS = ("_v", "_mv", "_ma", "_ua", "_ns", "_ps")

RUN = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) (\S*) ?\((at (?:least|most) \S+)\) at (\w+)")
BLOCKS_HEADING = "## Blocks"
FAULTS_HEADING = "## Fault cases on commit "


def number(text):
    """A parameter value as written in a deck: -1.0 becomes -1, 0.6 stays."""
    try:
        value = float(text)
    except ValueError:
        return text
    return f"{value:g}"


def parse(text):
    """Block runs by (bench, corner), fault runs in log order, and every row line."""
    runs, faults, rows = {}, [], []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            name, state, value, unit, limit, corner = row.groups()
            rows.append((name, corner, value, unit, limit, state))
            continue
        run = RUN.match(line)
        if run and run.group(2) in CROSSINGS:
            bench, corner, point, rest = run.groups()
            pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", rest)
            figures = dict(pairs) if pairs else {"error": rest.strip()}
            if bench in FAULTS:
                point = " ".join(f"{key}={number(value)}" for key, value in re.findall(r"(\w+)=(\S+)", point))
                faults.append((bench, corner, point, figures))
            else:
                runs[(bench, corner)] = figures
    if not runs and not faults:
        raise MeasureError("no bench runs at the crossings in the log")
    return runs, rows, faults


def table(runs, rows, bench_of_row):
    lines = ["| block | bench | crossing | figure | value | limit | result |",
             "|---|---|---|---|---|---|---|"]
    for (bench, corner), figures in sorted(runs.items(), key=lambda item: (list(BLOCKS).index(item[0][0])
                                                                         if item[0][0] in BLOCKS else 99,
                                                                         list(CROSSINGS).index(item[0][1]))):
        block = BLOCKS.get(bench, bench)
        judged = [row for row in rows if row[1] == corner and bench_of(bench_of_row, row[0]) == bench]
        if "error" in figures:
            lines.append(f"| {block} | {bench} | {corner} | run | failed | | miss: {figures['error'][:80]} |")
            continue
        for name, _, value, unit, limit, state in judged:
            result = "pass" if state.startswith("met") else "miss"
            lines.append(f"| {block} | {bench} | {corner} | {name} | {value} {unit} | {limit} | {result} |")
        if not judged:
            shown = ", ".join(f"{key} = {value}" for key, value in list(figures.items())[:4])
            lines.append(f"| {block} | {bench} | {corner} | {shown} | | no row | recorded |")
    return lines


def fault_table(faults, rows, bench_of_row):
    """One line a fault run: its drain peak against the specification's limit, then its other figures.

    A row on another figure of the bench adds its verdict; a row of the drain peak is not repeated,
    since the peak of every run is judged here.
    """
    lines = ["| bench | crossing | point | drain peak | limit | result | other figures |",
             "|---|---|---|---|---|---|---|"]
    order = sorted(faults, key=lambda run: (list(FAULTS).index(run[0]), list(CROSSINGS).index(run[1])))
    for bench, corner, point, figures in order:
        if "error" in figures:
            lines.append(f"| {bench} | {corner} | {point} | failed | at most {DRAIN_LIMIT_V:g} V | miss | "
                         f"{figures['error'][:80]} |")
            continue
        if DRAIN not in figures:
            lines.append(f"| {bench} | {corner} | {point} | not printed | at most {DRAIN_LIMIT_V:g} V | miss | |")
            continue
        peak = float(figures[DRAIN])
        result = "pass" if peak <= DRAIN_LIMIT_V else "miss"
        judged = [row for row in rows if row[1] == corner and bench_of(bench_of_row, row[0]) == bench
                  and bench_of_row[row[0]] != f"{bench}.{DRAIN}"]
        shown = {bench_of_row[row[0]].partition(".")[2] for row in judged}
        others = [f"{key} {value}" for key, value in figures.items()
                  if key != DRAIN and key not in shown and key.endswith(UNITS)]
        for name, _, value, unit, limit, state in judged:
            verdict = "pass" if state.startswith("met") else "miss"
            others.append(f"{name} {value} {unit} ({limit}, {verdict})".replace("  ", " "))
        lines.append(f"| {bench} | {corner} | {point} | {peak:.3f} V | at most {DRAIN_LIMIT_V:g} V | {result} | "
                     f"{', '.join(others)} |")
    return lines


def bench_of(bench_of_row, name):
    return bench_of_row.get(name, "").split(".")[0]


def benches_of_rows(paths):
    """Row name to its figure BENCH.NAME, from each [[spec]]."""
    result = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                result[spec["name"]] = spec["figure"]
    return result


def sections(text):
    """The earlier document split at its second-level headings: {heading: section text}."""
    found, heading, body = {}, None, []
    for line in text.splitlines():
        if line.startswith("## "):
            if heading:
                found[heading] = "\n".join(body).strip()
            heading, body = line, []
        elif heading:
            body.append(line)
    if heading:
        found[heading] = "\n".join(body).strip()
    return found


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def document(runs, rows, faults, bench_of_row, commit, label, earlier):
    """The whole document: this log's sections, then every earlier section that they do not replace."""
    kept = sections(earlier)
    stack = ", ".join(FAULT_CROSSINGS)
    parts = ["# Corner crossings",
             paragraph("Generated by doc/crossings.py. `make crossings` runs each block's shortest bench "
                       "once at the first four crossings of the specification's ranges below, and the fault "
                       f"benches at the three that stress the stack ({stack}). `make crossings-faults` runs "
                       "the fault benches alone. The core is its extracted layout in every run, every other "
                       "block its schematic."),
             "\n".join(f"- {name}: {text}" for name, text in CROSSINGS.items())]

    if runs:
        parts += [f"{BLOCKS_HEADING}, commit {commit}",
                  f"From `make crossings` at commit {commit}.\n\n" + "\n".join(table(runs, rows, bench_of_row))]
    parts += [f"{old}\n\n{body}" for old, body in kept.items()
              if not old.startswith(FAULTS_HEADING) and not (runs and old.startswith(BLOCKS_HEADING))]

    if faults:
        cases = "\n".join(f"- {bench}: {text}" for bench, text in FAULTS.items())
        parts += [FAULTS_HEADING + commit + (f", {label}" if label else ""),
                  paragraph(f"From `make crossings-faults` at commit {commit}. The drain peak of every run is "
                            f"held to the specification's {DRAIN_LIMIT_V:g} V, also where no row judges it. "
                            "The benches:") + f"\n\n{cases}\n\n" + "\n".join(fault_table(faults, rows, bench_of_row))]
    parts += [f"{old}\n\n{body}" for old, body in kept.items()
              if old.startswith(FAULTS_HEADING) and not (faults and old.startswith(FAULTS_HEADING + commit))]
    return "\n\n".join(parts) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python3 -m doc.crossings SIM_LOG COMMIT DOC [LABEL]", file=sys.stderr)
        return 2
    log, commit, path = argv[1:4]
    label = argv[4] if len(argv) == 5 else ""
    try:
        with open(log) as handle:
            runs, rows, faults = parse(handle.read())
        bench_of_row = benches_of_rows(["signoff/yamtep.toml", "signoff/yamtep.limits.toml"])
        earlier = ""
        if os.path.exists(path):
            with open(path) as handle:
                earlier = handle.read()
    except (OSError, MeasureError, ValueError, KeyError) as error:
        print(f"doc.crossings: {error}", file=sys.stderr)
        return 1
    text = document(runs, rows, faults, bench_of_row, commit, label, earlier)
    with open(path, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
