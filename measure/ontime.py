"""Whether the on-time limit's bias and reset level have settled before drv_on."""

import numpy as np

from measure import waves
from measure.waves import MeasureError

WINDOW_PERIODS = 2   # two periods smooth the resets' ripple on vr
FINAL_WINDOWS = 4    # windows whose means give the final value


def window_means(time, values, start, stop, period):
    """Time average of values over each whole window of WINDOW_PERIODS periods from start to stop."""
    width = WINDOW_PERIODS * period
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < 1:
        raise MeasureError("no whole window between start and stop")
    starts = start + width * np.arange(count)
    means = [waves.mean_over(time, values, first, WINDOW_PERIODS, period) for first in starts]
    return starts, np.array(means)


def settled_at(time, values, band, start, final_end, period):
    """Start of the first window after which every window mean stays within band of the final."""
    starts, means = window_means(time, values, start, final_end, period)
    final = means[-FINAL_WINDOWS:].mean()
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if len(outside) == 0:
        return starts[0]
    return starts[outside[-1]] + WINDOW_PERIODS * period


def ready_margin(time, nodes, drv_on, vdd, period, start, final_end, edge="first"):
    """Time from the last of nodes settling to drv_on rising, in seconds; negative when late.

    nodes maps a name to (values, band in volts). drv_on's first rising edge after start is
    judged, or its last one before final_end with edge="last". Returns the margin and the name
    of the node that settled last.
    """
    if final_end - start < (FINAL_WINDOWS + 1) * WINDOW_PERIODS * period:
        raise MeasureError("too short a run after start for the limit's final values")
    if not nodes:
        raise MeasureError("no node of the on-time limit to judge")
    rises = waves.crossings(time, drv_on, 0.5 * vdd, rising=True)
    rises = rises[(rises > start) & (rises < final_end)]
    if len(rises) == 0:
        raise MeasureError("drv_on does not rise after start")
    on = rises[0] if edge == "first" else rises[-1]

    settles = {name: settled_at(time, values, band, start, final_end, period)
               for name, (values, band) in nodes.items()}
    last = max(settles, key=settles.get)
    return on - settles[last], last


# Bands: the mirrors' gates within 5 mV, about 2% of their current at tt, and the reset level
# within 10 mV, 40 ps of the ramp at tt.
NODES = {"ontvbp": 0.005, "ontvbn": 0.005, "ontvr": 0.010}


def limit_nodes(data, source):
    """The limit's nodes from a bench's columns, each with its band."""
    missing = [name for name in NODES if name not in data]
    if missing:
        raise MeasureError(f"{source} lacks {', '.join(missing)}")
    return {name: (data[name], band) for name, band in NODES.items()}
