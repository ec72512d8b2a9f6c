"""Receiver start-up time and narrowest output pulse from the rx bench."""

import os
import sys
import numpy as np

from measure import waves
from measure.waves import MeasureError

PERIOD_TOLERANCE = 0.1   # a started cycle is within 10% of the clock period
RAIL_FRACTION = 0.1      # and reaches within 10% of each rail
MIN_CYCLES = 4           # good cycles needed after the start, and pulses after rx_ok
SIDES = ("v(ckp)", "v(ckn)")


def edges(time, values, level):
    """All crossings of level in time order, with True for a rising one."""
    rising = waves.crossings(time, values, level, rising=True)
    falling = waves.crossings(time, values, level, rising=False)
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(times)
    return times[order], kinds[order]


def clock_period(time, source):
    """Period of the clock source, from its rising zero crossings."""
    rises = waves.crossings(time, source, 0.0, rising=True)
    if len(rises) < 3:
        raise MeasureError("clock source has fewer than three rising crossings")
    return float(np.median(np.diff(rises)))


def start_time(time, values, vdd, period):
    """First rising edge from which every cycle is full swing at the clock period."""
    rises = waves.crossings(time, values, 0.5 * vdd, rising=True)
    good = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = (time >= first) & (time <= second)
        swing_ok = (values[inside].max() >= (1 - RAIL_FRACTION) * vdd
                    and values[inside].min() <= RAIL_FRACTION * vdd)
        period_ok = abs(second - first - period) <= PERIOD_TOLERANCE * period
        good.append(swing_ok and period_ok)
    good = np.array(good, bool)
    if len(good) == 0 or not good[-1]:
        raise MeasureError("output is not switching rail to rail at the end of the run")
    bad = np.nonzero(~good)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    if len(good) - first_good < MIN_CYCLES:
        raise MeasureError(f"fewer than {MIN_CYCLES} good cycles after the start")
    return float(rises[first_good])


def narrowest_pulse(time, values, vdd, after):
    """Narrowest high or low pulse lying wholly after the given time."""
    times, _ = edges(time, values, 0.5 * vdd)
    times = times[times > after]
    if len(times) < MIN_CYCLES + 1:
        raise MeasureError(f"fewer than {MIN_CYCLES} pulses after rx_ok")
    return float(np.min(np.diff(times)))


def figures(data):
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    if vdd <= 0:
        raise MeasureError("supply is not positive")
    period = clock_period(time, data["v(ckp_src)"])

    enable = waves.crossings(time, data["v(en)"], 0.5 * vdd, rising=True)
    ready = waves.crossings(time, data["v(rx_ok)"], 0.5 * vdd, rising=True)
    if len(enable) == 0:
        raise MeasureError("en never rises")
    if len(ready) == 0:
        raise MeasureError("rx_ok never rises")

    start = max(start_time(time, data[side], vdd, period) for side in SIDES)
    pulse = min(narrowest_pulse(time, data[side], vdd, ready[0]) for side in SIDES)
    return {"start_ns": (start - enable[0]) * 1e9, "pulse_min_ps": pulse * 1e12}


def main():
    data = waves.load(os.path.join(waves.run_dir(), "rx.txt"))
    missing = [name for name in ("v(en)", "v(rx_ok)", "v(ckp_src)", "v(vdd)") + SIDES
               if name not in data]
    if missing:
        raise MeasureError(f"rx.txt lacks {', '.join(missing)}")
    result = figures(data)
    print(f"start_ns = {result['start_ns']:.3f}")
    print(f"pulse_min_ps = {result['pulse_min_ps']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"rx: {error}", file=sys.stderr)
        sys.exit(1)
