"""Time for both clock receivers to come to rest after the clock stops, and their residual swing."""

import sys
import numpy as np

from measure import waves
from measure.waves import MeasureError

SOURCES = ("v(ckp_s)", "v(ckn_s)")
OUTPUTS = ("v(xdut.ckp)", "v(xdut.ckn)")
SETTLED = 0.001      # a source has stopped once it stays within 0.1% of its span of its last value
BAND = 0.1           # an output is at rest once it stays within 10% of vdd of its last value
FINAL = 2e-9         # the last value is the median of the last 2 ns
QUIET = 10e-9        # at least this much of the run must follow the rest
ACTIVE = 10          # periods before the stop in which each output must switch rail to rail


def settle_time(time, values, fraction):
    """First time from which values stay within fraction of their span of their final value."""
    span = values.max() - values.min()
    if span <= 0:
        raise MeasureError("waveform never moves")
    final = float(np.median(values[time >= time[-1] - FINAL]))
    outside = np.nonzero(np.abs(values - final) > fraction * span)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("waveform is still moving at the end of the run")
    return float(time[last + 1])


def clock_stop(time, data):
    """Time at which the later of the two clock sources stops."""
    return max(settle_time(time, data[name], SETTLED) for name in SOURCES)


def rest(time, output, supply, stop, period):
    """Rest time and residual swing (both in s and V) of one receiver output."""
    low, high = 0.1 * supply, 0.9 * supply
    before = (time >= stop - ACTIVE * period) & (time < stop)
    if not np.any(before) or output[before].max() < high or output[before].min() > low:
        raise MeasureError("output is not switching rail to rail before the clock stops")
    final = float(np.median(output[time >= time[-1] - FINAL]))
    outside = np.nonzero(np.abs(output - final) > BAND * supply)[0]
    if len(outside) == 0 or outside[-1] == len(time) - 1:
        raise MeasureError("output is not at rest at the end of the run")
    settled = float(time[outside[-1] + 1])
    if time[-1] - max(settled, stop) < QUIET:
        raise MeasureError("too little of the run follows the rest to judge it")
    after = time >= settled + period
    return settled, float(output[after].max() - output[after].min())


def figures(data):
    time = data["time"]
    supply = float(np.median(data["v(vdd)"] - data["v(vss)"]))
    if supply <= 0:
        raise MeasureError("supply is not positive")
    rises = waves.crossings(time, data[SOURCES[0]], 0.0, rising=True)
    if len(rises) < 3:
        raise MeasureError("clock source has fewer than three rising crossings")
    period = float(np.median(np.diff(rises)))
    stop = clock_stop(time, data)

    # An output at rest high is read against vdd, one at rest low against vss, so supply
    # ripple from the ringing tank is not taken for receiver swing.
    delays, swings = [], []
    for name in OUTPUTS:
        output = data[name] - data["v(vss)"]
        if np.median(output[time >= time[-1] - FINAL]) > 0.5 * supply:
            output = output - (data["v(vdd)"] - data["v(vss)"]) + supply
        settled, swing = rest(time, output, supply, stop, period)
        delays.append(settled - stop)
        swings.append(swing)
    return {"rx_rest_ns": max(0.0, max(delays)) * 1e9, "rx_rest_mv": max(swings) * 1e3}


def compute(path):
    data = waves.load(path)
    missing = [name for name in ("v(vdd)", "v(vss)") + SOURCES + OUTPUTS if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures(data)


if __name__ == "__main__":
    sys.exit(waves.report("rest", lambda: compute(waves.argument_or_run_file(sys.argv, "rest.txt"))))
