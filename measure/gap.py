"""Figures of the en-gap case: ready against the output after a short gap in en."""

import sys

from measure import pa, waves
from measure.waves import MeasureError

FINAL_CYCLES = 16


def figures(data):
    period = 1.0 / pa.CARRIER_HZ
    time = data["time"]
    enable, ready = data["ven"], data["vready"]
    level = 0.5 * enable.max()
    rises = waves.crossings(time, enable, level, rising=True)
    falls = waves.crossings(time, enable, level, rising=False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError("expected en up, a gap, and en up again")
    t_gap, t_back = falls[0], rises[1]

    ready_falls = waves.crossings(time, ready, level, rising=False)
    ready_rises = waves.crossings(time, ready, level, rising=True)
    after_gap = ready_falls[ready_falls >= t_gap]
    after_back = ready_rises[ready_rises >= t_back]
    if len(after_gap) == 0 or after_gap[0] > t_back:
        raise MeasureError("ready did not fall during the gap")
    if len(after_back) == 0:
        raise MeasureError("ready did not rise after en returned")

    start = time[-1] - FINAL_CYCLES * period
    final = waves.mean_over(time, data["vout"] ** 2, start, FINAL_CYCLES, period) / pa.LOAD_OHM
    times, power = pa.sliding_power(time, data["vout"], pa.LOAD_OHM, period)
    keep = times >= t_back
    settled = pa.settle_time(times[keep], power[keep], final, pa.BAND_DB, time[-1])
    if settled >= start:
        raise MeasureError("output settles inside the final window")

    return {
        "ready_fall_ns": 1e9 * (after_gap[0] - t_gap),
        "ready_margin_ns": 1e9 * (after_back[0] - settled),
        "resettle_ns": 1e9 * (settled - t_back),
        "vd_peak_v": float(max(data["vdp"].max(), data["vdn"].max())),
    }


def main(argv):
    return waves.report("measure.gap",
                        lambda: figures(waves.load(waves.argument_or_run_file(argv, "gap.txt"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
