"""Shortest gate pulse from the clock's dropout to the end of the run."""

import sys
import numpy as np

from measure import pa, waves
from measure.waves import MeasureError

STRETCH = 20e-12     # a dropout's low phase is longer than the median low phase by at least this


def dropout_start(time, clock):
    """Start of the longest low phase of the clock source: the rising crossing before it."""
    rises = waves.crossings(time, clock, 0.0, rising=True)
    falls = waves.crossings(time, clock, 0.0, rising=False)
    if len(rises) < 3 or len(falls) < 3:
        raise MeasureError("clock source has fewer than three edges")
    lows = [(later[0] - fall, fall) for fall in falls
            for later in [rises[rises > fall]] if len(later)]
    if not lows:
        raise MeasureError("clock source never rises after a fall")
    longest, fall = max(lows)
    period = float(np.median(np.diff(rises)))
    if longest < float(np.median([low for low, _ in lows])) + STRETCH:
        raise MeasureError("no low phase longer than a normal one")
    return fall - 0.5 * period


def figures(data):
    time = data["time"]
    for name in ("ckp", "gp", "gn"):
        if name not in data:
            raise MeasureError(f"dropout.txt lacks {name}")
    after = time >= dropout_start(time, data["ckp"])
    widths = [pa.pulse_widths(time[after], data[name][after]) for name in ("gp", "gn")]
    if any(len(width) == 0 for width in widths):
        raise MeasureError("a side has no gate pulse after the dropout")
    return {"gate_min_ps": 1e12 * min(width.min() for width in widths)}


def main(argv):
    return waves.report("measure.dropout",
                        lambda: figures(waves.load(waves.argument_or_run_file(argv, "dropout.txt"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
