"""On-time limit against the normal gate pulse, and p-to-n skew, from the drv bench."""

import sys
import numpy as np

from measure import waves
from measure.waves import MeasureError

CARRIER_HZ = 403e6
NORMAL_CYCLES = 8        # settled cycles just before the clock stops
SIDES = (("ckp", "gp"), ("ckn", "gn"))
NAMES = ("time", "ckp", "ckn", "gp", "gn")


def levels(values):
    return 0.5 * (values.max() + values.min())


def gate_fall_after(time, gate, start):
    falls = waves.crossings(time, gate, levels(gate), rising=False)
    later = falls[falls > start]
    if len(later) == 0:
        raise MeasureError(f"gate does not fall after {start * 1e9:.2f} ns")
    return later[0]


def side_delays(time, clock, gate):
    """Rise-to-gate-fall delay of the normal cycles, and of the last, stuck, rising edge."""
    level = levels(clock)
    rises = waves.crossings(time, clock, level, rising=True)
    falls = waves.crossings(time, clock, level, rising=False)
    if len(rises) < NORMAL_CYCLES + 1:
        raise MeasureError(f"fewer than {NORMAL_CYCLES + 1} clock edges")
    stuck = rises[-1]
    normal = rises[-NORMAL_CYCLES - 1:-1]
    cut = gate_fall_after(time, gate, stuck)
    if np.any((falls > stuck) & (falls < cut)):
        raise MeasureError("the clock fell before the on-time limit acted")
    if time[-1] - stuck < 1.0 / CARRIER_HZ:
        raise MeasureError("run ends less than a period after the clock stops")

    # A gate that falls before its clock has been cut by the limit: hold the limit to the
    # clock's own high time then, so the ratio cannot pass on a cut pulse.
    delays = []
    for rise in normal:
        fall = falls[falls > rise]
        if len(fall) == 0:
            raise MeasureError("a normal clock pulse does not fall")
        delays.append(max(gate_fall_after(time, gate, rise), fall[0]) - rise)
    return np.array(delays), cut - stuck, normal


def nearest(times, targets):
    index = np.clip(np.searchsorted(times, targets), 1, len(times) - 1)
    before, after = times[index - 1], times[index]
    return np.where(np.abs(targets - before) <= np.abs(after - targets), before, after)


def skew(time, ckp, ckn, start, stop):
    """Mean time of each ckn edge after its opposite ckp edge, rising and falling.

    Their mean is the skew of the pulse centres (positive when ckn is late); their
    difference is a duty error common to both sides, which the on-time figure covers.
    """
    edges_p = [waves.crossings(time, ckp, levels(ckp), rising=rising) for rising in (True, False)]
    edges_n = [waves.crossings(time, ckn, levels(ckn), rising=rising) for rising in (False, True)]
    result = []
    for from_p, from_n in zip(edges_p, edges_n):
        chosen = from_p[(from_p >= start) & (from_p < stop)]
        if len(chosen) < NORMAL_CYCLES - 1 or len(from_n) < 2:
            raise MeasureError("too few clock edges for the skew")
        result.append(float(np.mean(nearest(from_n, chosen) - chosen)))
    return result


def figures(data):
    missing = [name for name in NAMES if name not in data]
    if missing:
        raise MeasureError(f"drv.txt lacks {', '.join(missing)}")
    time = data["time"]

    ratios, limits = [], []
    windows = []
    for clock, gate in SIDES:
        delays, limit, normal = side_delays(time, data[clock], data[gate])
        ratios.append(limit / delays.max())
        limits.append(limit)
        windows.append(normal)

    start = windows[0][0]
    stop = windows[0][-1] + 0.5 / CARRIER_HZ
    rise_skew, fall_skew = skew(time, data["ckp"], data["ckn"], start, stop)

    return {
        "oneshot_ratio": min(ratios),
        "oneshot_p_ps": 1e12 * limits[0],
        "oneshot_n_ps": 1e12 * limits[1],
        "normal_max_ps": 1e12 * max(limit / ratio for limit, ratio in zip(limits, ratios)),
        "skew_rise_ps": 1e12 * rise_skew,
        "skew_fall_ps": 1e12 * fall_skew,
        "skew_ps": 0.5e12 * (rise_skew + fall_skew),
    }


def main(argv):
    return waves.report("measure.drv",
                        lambda: figures(waves.load(waves.argument_or_run_file(argv, "drv.txt"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
