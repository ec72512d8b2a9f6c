"""Output power predicted from the DC test pin, against the power delivered to the load."""

import math
import os
import sys
import tomllib

import numpy as np

from measure import waves
from measure.waves import MeasureError

CARRIER_HZ = 403e6
LOAD_OHM = 50.0          # benches/board.spice, rload
READ_CYCLES = 4          # tester's average on atest
POWER_CYCLES = 8
SETTLE_S = 30e-9         # tm synchroniser (3 clocks) and the 20 ns settling of atest
STEADY_DB = 0.1
CALIBRATION = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                           "calib", "testpin.toml")

# tm[1:0] codes
REPLICA = 2
DETECTOR = 1


def segments(time, code, wanted):
    """(start, stop) times of each run of samples where code equals wanted."""
    inside = np.concatenate([[False], code == wanted, [False]])
    edges = np.diff(inside.astype(int))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] - 1
    return [(time[a], time[b]) for a, b in zip(starts, stops)]


def read_windows(data):
    """End times of the replica read and of the detector read, from the tm waveforms."""
    time = data["time"]
    for name in ("tm1", "tm0"):
        if name not in data:
            raise MeasureError(f"no vector {name}")
    high = 0.5 * max(data["tm1"].max(), data["tm0"].max())
    if high <= 0:
        raise MeasureError("tm never leaves 00")
    code = 2 * (data["tm1"] > high).astype(int) + (data["tm0"] > high).astype(int)
    replica = segments(time, code, REPLICA)
    detector = segments(time, code, DETECTOR)
    if len(replica) != 1 or len(detector) != 1:
        raise MeasureError("expected one replica window (tm 10) and one detector window (tm 01)")
    (rep_start, rep_stop), (det_start, det_stop) = replica[0], detector[0]
    if det_start < rep_stop:
        raise MeasureError("the detector window must follow the replica window")
    period = 1.0 / CARRIER_HZ
    for start, stop, what in ((rep_start, rep_stop, "replica"), (det_start, det_stop, "detector")):
        if stop - start < SETTLE_S + READ_CYCLES * period:
            raise MeasureError(f"{what} window of {1e9 * (stop - start):.1f} ns is too short to settle")
    return rep_stop, det_stop


def reading(data):
    """Settled replica and detector voltages on atest, and the load power; volts, volts, dBm."""
    period = 1.0 / CARRIER_HZ
    time = data["time"]
    rep_stop, det_stop = read_windows(data)
    vrep = waves.mean_over(time, data["vatest"], rep_stop - READ_CYCLES * period, READ_CYCLES, period)
    vdet = waves.mean_over(time, data["vatest"], det_stop - READ_CYCLES * period, READ_CYCLES, period)

    start = det_stop - POWER_CYCLES * period
    power = waves.mean_over(time, data["vout"] ** 2, start, POWER_CYCLES, period) / LOAD_OHM
    before = waves.mean_over(time, data["vout"] ** 2, start - POWER_CYCLES * period,
                             POWER_CYCLES, period) / LOAD_OHM
    if power <= 0 or before <= 0:
        raise MeasureError("no power in the load during the detector window")
    if abs(10 * math.log10(power / before)) > STEADY_DB:
        raise MeasureError("load power is not steady during the detector window")
    return vrep, vdet, waves.dbm(power)


def load_k(path=CALIBRATION):
    """The calibration constant k in dB from the calibration file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no calibration file {path}: run make calibrate")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    k = table.get("k_db")
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k):
        raise MeasureError(f"{path}: no finite k_db")
    return float(k)


def figures(data, k):
    vrep, vdet, pout = reading(data)
    vdiff = vdet - vrep
    if vdiff <= 0:
        raise MeasureError(f"vdet - vrep = {vdiff:.4g} V is not positive")
    predicted = 20 * math.log10(vdiff) + k
    return {
        "err_db": abs(predicted - pout),
        "vdiff_v": vdiff,
        "vrep_v": vrep,
        "vdet_v": vdet,
        "pout_dbm": pout,
        "pred_dbm": predicted,
    }


def main(argv, calibration=CALIBRATION):
    return waves.report("measure.testpin", lambda: figures(
        waves.load(waves.argument_or_run_file(argv, "testpin.txt")), load_k(calibration)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
