"""Figures of the pa burst: power, efficiency, supply power, drain peak, wake, third harmonic."""

import sys
import numpy as np

from measure import ontime, waves
from measure.waves import MeasureError

CARRIER_HZ = 403e6       # benches/board.spice, f0
LOAD_OHM = 50.0          # benches/board.spice, rload
STEADY_CYCLES = 40
BAND_DB = 1.0
RAIL_SETTLED = 0.95    # share of the steady vdrv
STEP_PERIODS = 2       # clock periods after a phase step whose high phases are not normal


def sliding_power(time, values, resistance, period, step=10e-12):
    """Mean power over the period ending at each point of a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    energy = np.concatenate([[0.0], np.cumsum(np.diff(grid) * 0.5 *
                            (np.interp(grid[:-1], time, values) ** 2 +
                             np.interp(grid[1:], time, values) ** 2))])
    span = int(round(period / step))
    if len(grid) <= span:
        raise MeasureError("run shorter than one period")
    power = (energy[span:] - energy[:-span]) / (span * step) / resistance
    return grid[span:], power


def settle_time(times, power, final, band_db, stop):
    """Time of the last entry into the band around final before stop."""
    inside = np.abs(10 * np.log10(np.maximum(power, 1e-30) / final)) <= band_db
    valid = times <= stop
    if not np.any(valid) or not inside[valid][-1]:
        raise MeasureError("output is not inside the band at the end of the steady window")
    outside = np.nonzero(valid & ~inside)[0]
    if len(outside) == 0:
        return times[0]
    return times[outside[-1] + 1]


def pulse_widths(time, values, floor=0.2):
    """Width of each pulse at half its own peak, for pulses that rise above floor."""
    ups = waves.crossings(time, values, floor, rising=True)
    downs = waves.crossings(time, values, floor, rising=False)
    widths = []
    for start in ups:
        later = downs[downs > start]
        if len(later) == 0:
            break
        first = max(np.searchsorted(time, start) - 1, 0)
        last = min(np.searchsorted(time, later[0]) + 1, len(time))
        span_t, span_v = time[first:last], values[first:last]
        half = 0.5 * span_v.max()
        up = waves.crossings(span_t, span_v, half, rising=True)
        down = waves.crossings(span_t, span_v, half, rising=False)
        if len(up) and len(down):
            widths.append(down[-1] - up[0])
    return np.array(widths)


def load_voltage(data):
    """The load resistor's voltage and resistance; decks without those columns have the plain load."""
    if "vload" not in data and "rload" not in data:
        return data["vout"], LOAD_OHM
    if "vload" not in data or "rload" not in data:
        raise MeasureError("pa.txt has only one of the columns vload and rload")
    resistance = data["rload"]
    if resistance.min() <= 0 or resistance.max() != resistance.min():
        raise MeasureError("the load resistance is not one positive value")
    return data["vload"], float(resistance[0])


def constant(data, name):
    """A deck parameter written as a column of one value."""
    if name not in data:
        raise MeasureError(f"pa.txt lacks {name}")
    values = data[name]
    if values.max() != values.min():
        raise MeasureError(f"{name} is not one value")
    return float(values[0])


def clock_period(data):
    """The clock's period from the deck's fclk."""
    frequency = constant(data, "fclk")
    if not 0.5 * CARRIER_HZ < frequency < 2 * CARRIER_HZ:
        raise MeasureError(f"clock frequency {frequency:.4g} Hz is not near the carrier")
    return 1.0 / frequency


def phase_step(data, t_on, t_off):
    """Time of the clock's phase step, or None when the deck has none."""
    degrees = constant(data, "pstep")
    when = constant(data, "tstep")
    if degrees == 0:
        return None
    if not t_on < when < t_off:
        raise MeasureError("the phase step does not fall inside the burst")
    return when


def normal_high(time, clock, level, step, period):
    """Mask of the clock's high phases, less those that begin within the step's own periods."""
    high = clock > level
    if step is None:
        return high
    rises = waves.crossings(time, clock, level, rising=True)
    index = np.searchsorted(rises, time, side="right") - 1
    began = np.where(index >= 0, rises[np.maximum(index, 0)], -np.inf)
    stepped = (began >= step - period) & (began < step + STEP_PERIODS * period)
    return high & ~stepped


def outside_step(time, step, period):
    """Mask of the times outside the step's own periods, from one before it to STEP_PERIODS after."""
    if step is None:
        return np.ones_like(time, dtype=bool)
    return (time < step - period) | (time >= step + (STEP_PERIODS + 1) * period)


def figures(data):
    time = data["time"]
    period = clock_period(data)
    enable = data["ven"]
    level = 0.5 * enable.max()
    rises = waves.crossings(time, enable, level, rising=True)
    falls = waves.crossings(time, enable, level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError("expected one enable pulse")
    t_on, t_off = rises[0], falls[0]
    step = phase_step(data, t_on, t_off)

    stop = t_off - period
    start = stop - STEADY_CYCLES * period
    if start <= t_on:
        raise MeasureError("burst too short for the steady window")

    load, resistance = load_voltage(data)
    pout = waves.mean_over(time, load ** 2, start, STEADY_CYCLES, period) / resistance
    pdrain = waves.mean_over(time, data["vpap"] * data["ipap"] + data["vpan"] * data["ipan"],
                             start, STEADY_CYCLES, period)
    pvdd = waves.mean_over(time, data["vddb"] * data["idd"], start, STEADY_CYCLES, period)
    if pdrain <= 0 or pvdd <= 0:
        raise MeasureError("supply power is not positive: check the sense sources")

    # the wake and the limit's settling end at a phase step, whose own transient follows it
    quiet = stop if step is None else min(stop, step)
    times, power = sliding_power(time, load, resistance, period)
    wake = settle_time(times[times >= t_on], power[times >= t_on], pout, BAND_DB, quiet) - t_on
    if wake > start - t_on:
        raise MeasureError("output settles inside the steady window")

    vpa_rest = np.interp(t_on, time, data["vpap"])
    burst = (time >= t_on) & (time <= t_off)
    droop = 100 * np.max(np.abs(data["vpap"][burst] - vpa_rest)) / vpa_rest

    steady = waves.window(time, start, STEADY_CYCLES, period)

    awake = time < t_off
    gates = [pulse_widths(time[awake], data[name][awake]) for name in ("gp", "gn")]
    if any(len(width) == 0 for width in gates):
        raise MeasureError("no gate pulses")

    # pulses after the driver rail has settled, apart from the soft-start ones
    if "vdrv" not in data:
        raise MeasureError("no vdrv column")
    rail = waves.mean_over(time, data["vdrv"], start, STEADY_CYCLES, period)
    ready = waves.crossings(time, data["vdrv"], RAIL_SETTLED * rail, rising=True)
    ready = ready[(ready > t_on - period) & (ready < start)]
    if len(ready) == 0:
        raise MeasureError("vdrv does not settle before the steady window")
    ready_rail = ready[0]
    settled = (time >= ready_rail) & awake
    settled_gates = [pulse_widths(time[settled], data[name][settled]) for name in ("gp", "gn")]
    if any(len(width) == 0 for width in settled_gates):
        raise MeasureError("no gate pulses after vdrv has settled")

    for name in ("drvon", "vddc"):
        if name not in data:
            raise MeasureError(f"pa.txt lacks {name}")
    vdd = waves.mean_over(time, data["vddc"], start, STEADY_CYCLES, period)
    nodes = ontime.limit_nodes(data, "pa.txt")
    ready, _ = ontime.ready_margin(time, nodes, data["drvon"], vdd, period, t_on, quiet)

    # the on-time limit must stay high while its side's clock is high in normal operation
    run = (time >= ready_rail) & (time <= stop)
    held = []
    for clock, limit in (("ckp", "limp"), ("ckn", "limn")):
        if clock not in data or limit not in data:
            raise MeasureError(f"pa.txt lacks {clock} or {limit}")
        high = run & normal_high(time, data[clock], 0.5 * vdd, step, period)
        if not np.any(high):
            raise MeasureError(f"{clock} is never high after vdrv has settled")
        held.append(data[limit][high].min() / vdd)

    # the skip must stay low in normal operation, or it would take a pulse away
    skipped = []
    quiet_run = run & outside_step(time, step, period)
    for name in ("skipp", "skipn"):
        if name not in data:
            raise MeasureError(f"pa.txt lacks {name}")
        skipped.append(data[name][quiet_run].max() / vdd)

    return {
        "pout_dbm": waves.dbm(pout),
        "eta_drain_pct": 100 * pout / pdrain,
        "eta_total_pct": 100 * pout / (pdrain + pvdd),
        "p_supply_mw": 1e3 * (pdrain + pvdd),
        "p_drain_mw": 1e3 * pdrain,
        "p_vdd_mw": 1e3 * pvdd,
        "vd_peak_v": float(max(data["vdp"].max(), data["vdn"].max())),
        "vdp_steady_peak_v": float(data["vdp"][steady].max()),
        "vdn_steady_peak_v": float(data["vdn"][steady].max()),
        "wake_ns": 1e9 * wake,
        "h3_dbc": waves.harmonic_dbc(time, load, period, start, STEADY_CYCLES, 3),
        "vpa_droop_pct": droop,
        "gate_min_ps": 1e12 * min(width.min() for width in gates),
        "gate_min_settled_ps": 1e12 * min(width.min() for width in settled_gates),
        "ontime_ready_ns": 1e9 * ready,
        "lim_high_min": float(min(held)),
        "skip_max": float(max(skipped)),
    }


def main(argv):
    return waves.report("measure.pa",
                        lambda: figures(waves.load(waves.argument_or_run_file(argv, "pa.txt"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
