"""Whether the on-time limit's period reference has settled before drv_on lets the drivers run."""

import numpy as np

from measure import waves
from measure.waves import MeasureError

BAND = 0.02          # share of vdd - r within which the reference counts as settled
FINAL_CYCLES = 8     # periods whose peaks give the final value


def period_peaks(time, values, start, stop, period):
    """Peak of values in each whole period from start to stop; returns (period starts, peaks)."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period between start and stop")
    starts = start + period * np.arange(count)
    peaks = []
    for first in starts:
        inside = (time >= first) & (time < first + period)
        if not np.any(inside):
            raise MeasureError(f"no point in the period from {first:.3e} s")
        peaks.append(values[inside].max())
    return starts, np.array(peaks)


def ready_margin(time, r, drv_on, vdd, period, start, final_end, edge="first"):
    """Time from the reference settling to drv_on rising, in seconds; negative when it is late.

    r is judged at its peak in each period, just after the transfer that lifts it, which is the
    same level in the fast and the slow mode. It counts as settled once every later peak up to
    final_end stays within BAND of vdd - r of the final value, the mean of the last
    FINAL_CYCLES peaks before final_end. drv_on's first rising edge after start is judged, or
    its last one with edge="last".
    """
    if final_end - start < (FINAL_CYCLES + 1) * period:
        raise MeasureError("too short a run after start for the reference's final value")
    rises = waves.crossings(time, drv_on, 0.5 * vdd, rising=True)
    rises = rises[(rises > start) & (rises < final_end)]
    if len(rises) == 0:
        raise MeasureError("drv_on does not rise after start")
    on = rises[0] if edge == "first" else rises[-1]

    starts, peaks = period_peaks(time, r, start, final_end, period)
    final = peaks[-FINAL_CYCLES:].mean()
    headroom = vdd - final
    if headroom <= 0:
        raise MeasureError("the reference sits at or above vdd")
    outside = np.nonzero(np.abs(peaks - final) > BAND * headroom)[0]
    settled = starts[0] if len(outside) == 0 else starts[outside[-1]] + period
    return on - settled, headroom
