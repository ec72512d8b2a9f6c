"""Gate pulses of both sides when the clock comes back after a gap, against those before the stop."""

import sys
import numpy as np

from measure import ontime, waves
from measure.pa import pulse_widths
from measure.waves import MeasureError

CARRIER_HZ = 403e6
HELD = 1e-4       # the held source stays within this share of its span of one value
NORMAL = 10       # periods before the stop whose pulses are the normal ones


def gap(time, clock):
    """Start and end of the longest stretch over which the clock source is held."""
    span = clock.max() - clock.min()
    if span <= 0:
        raise MeasureError("clock source never moves")
    moving = np.abs(np.diff(clock)) > HELD * span
    best, start = (0.0, 0.0), None
    for index, move in enumerate(moving):
        if not move and start is None:
            start = index
        elif move and start is not None:
            if time[index] - time[start] > best[1] - best[0]:
                best = (time[start], time[index])
            start = None
    if best[1] - best[0] < 2 / CARRIER_HZ:
        raise MeasureError("no gap of two periods or more in the clock source")
    return best


def figures(data):
    period = 1.0 / CARRIER_HZ
    time = data["time"]
    stop, back = gap(time, data["vckp"])
    if time[-1] - back < 10 * period:
        raise MeasureError("too little of the run follows the return")
    before = (time >= stop - NORMAL * period) & (time < stop)
    after = time >= back
    result = {}
    first = []
    for name in ("gp", "gn"):
        normal = pulse_widths(time[before], data[name][before])
        if len(normal):
            result[f"{name}_normal_ps"] = 1e12 * normal.max()
        returned = pulse_widths(time[after], data[name][after])
        if len(returned):
            result[f"{name}_return_ps"] = 1e12 * returned.max()
            first.append(waves.crossings(time[after], data[name][after], 0.5 * data[name].max(), rising=True)[0])
    # A drive that has not resumed by the end of the run reads as the whole run after the return,
    # a lower bound that fails any limit shorter than the run.
    result["drive_back_ns"] = 1e9 * ((min(first) if first else time[-1]) - back)
    result["vd_return_v"] = float(max(data["vdp"][after].max(), data["vdn"][after].max()))
    result["gap_ns"] = 1e9 * (back - stop)
    if "lostp" in data or "lostn" in data:
        result.update(monitor(time, data, stop, back))
    if "drvon" in data or any(name in data for name in ontime.NODES):
        result.update(limit_ready(time, data, back))
    return result


def limit_ready(time, data, back):
    """The on-time limit against the rerun wake's drv_on."""
    missing = [name for name in ("drvon", "vddc") if name not in data]
    if missing:
        raise MeasureError(f"restart.txt lacks {', '.join(missing)}")
    period = 1.0 / CARRIER_HZ
    end = back + period * np.floor((time[-1] - back) / period)
    vdd = float(np.mean(data["vddc"][time >= end - 8 * period]))
    # With no rerun wake there is no drv_on to judge the limit against, and the ready figure is
    # left out, so its row reads no value; the drive's own figure still says the wake failed.
    rises = waves.crossings(time, data["drvon"], 0.5 * vdd, rising=True)
    if not np.any((rises > back) & (rises < end)):
        return {}
    nodes = ontime.limit_nodes(data, "restart.txt")
    ready, _ = ontime.ready_margin(time, nodes, data["drvon"], vdd, period, back, end, edge="last")
    return {"ontime_ready_rerun_ns": 1e9 * ready}


def monitor(time, data, stop, back):
    """Whether the clock monitor flagged the gap, and how long after the stop it did."""
    if "lostp" not in data or "lostn" not in data:
        raise MeasureError("restart.txt has one of lostp and lostn without the other")
    lost = np.maximum(data["lostp"], data["lostn"])
    # The monitor trips at every wake while the receivers start, so its own peak gives the level.
    high = lost.max()
    if high < 0.3:
        raise MeasureError("lostp and lostn never reach a logic level")
    during = (time >= stop) & (time < back)
    rises = waves.crossings(time[during], lost[during], 0.5 * high, rising=True)
    if len(rises) == 0:
        return {"monitor_flagged": 0}
    return {"monitor_flagged": 1, "lost_ns": 1e9 * (rises[0] - stop)}


def main(argv):
    return waves.report("measure.restart",
                        lambda: figures(waves.load(waves.argument_or_run_file(argv, "restart.txt"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
