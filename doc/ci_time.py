"""CI-time table from a signoff run: runs, simulated time and transient CPU time per bench."""

import glob
import os
import re
import sys

from measure.waves import MeasureError


def seconds(text):
    return [float(value) for value in re.findall(r"^Transient analysis time = (\S+)", text, re.M)]


def stop_ns(deck):
    match = re.search(r"^\.tran\s+\S+\s+(\S+)", deck, re.M | re.I)
    if not match:
        return None
    value = match.group(1)
    if value.startswith("{"):
        name = value.strip("{}")
        assigned = re.search(rf"\b{re.escape(name)}=(\S+)", deck)
        if not assigned:
            return None
        value = assigned.group(1)
    scale = {"n": 1.0, "u": 1e3, "p": 1e-3}
    number = re.match(r"([0-9.]+)([npu]?)", value)
    if not number or not number.group(2):
        return None
    return float(number.group(1)) * scale[number.group(2)]


def table(root):
    rows = {}
    for deck_path in sorted(glob.glob(os.path.join(root, "spec", "*", "*", "*.sp"))):
        log = deck_path[:-3] + ".log"
        if not os.path.isfile(log):
            continue
        bench = os.path.basename(os.path.dirname(os.path.dirname(deck_path)))
        deck = open(deck_path).read()
        times = seconds(open(log).read())
        row = rows.setdefault(bench, {"runs": 0, "ns": 0.0, "cpu": 0.0, "unknown": 0, "no_stop": False})
        stop = stop_ns(deck)
        if not times:
            row["unknown"] += 1
            continue
        row["runs"] += len(times)
        row["no_stop"] |= stop is None
        row["ns"] += (stop or 0.0) * len(times)
        row["cpu"] += sum(times)
    if not rows:
        raise MeasureError(f"no run logs under {root}")
    return rows


def main(argv):
    root = argv[1]
    rows = table(root)
    print("| bench | runs | simulated ns | transient CPU minutes |")
    print("|---|---|---|---|")
    for bench, row in sorted(rows.items(), key=lambda item: -item[1]["cpu"]):
        note = f" ({row['unknown']} runs without a CPU figure)" if row["unknown"] else ""
        simulated = "not read" if row["no_stop"] else f"{row['ns']:.0f}"
        print(f"| {bench} | {row['runs']}{note} | {simulated} | {row['cpu'] / 60:.1f} |")
    total = sum(row["cpu"] for row in rows.values())
    print(f"| all | {sum(row['runs'] for row in rows.values())} | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
