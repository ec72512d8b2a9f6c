"""Parameters of the Verilog-A switch (model/yamtep_sw.va) from block runs, and the figures that compare it."""

import numpy as np
from scipy.optimize import least_squares

from measure import waves
from measure.waves import MeasureError

CS_AT_V = 1.6            # drain voltage of the shunt-capacitance figure, as the core bench's
GATE_FLOOR = 0.002       # share of the full conductance below which the gate fit ignores points
GATE_FIT_PCT = 3.0       # worst conductance error of an acceptable fit, % of the full conductance
CHARGE_FIT_PCT = 1.0     # worst charge error of an acceptable fit, % of the charge at the top
SATURATION_FIT_PCT = 5.0 # worst current error of an acceptable saturation fit, % of the top current
LOSS_FIT_PCT = 20.0      # error of the mean drain conductance of an acceptable fit
LOSS_WEIGHT = 0.1
CARRIER_HZ = 403e6
STEADY_DB = 0.05


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


# ON-RESISTANCE
def conductance(params, vg):
    """Conductance of the model at gate voltage vg, as the Verilog-A writes it."""
    ron, rser, von, vt, vs = (params[key] for key in ("ron", "rser", "von", "vt", "vs"))
    channel = (ron - rser) * softplus((von - vt) / vs) / (softplus((vg - vt) / vs) + 1e-15)
    return 1.0 / (rser + channel)


def fit_gate(vg, current, vd):
    """ron at the highest gate voltage, and rser, vt and vs from the conductance against the gate."""
    vg, current = np.asarray(vg, float), np.asarray(current, float)
    if len(vg) < 20 or len(vg) != len(current) or vd <= 0:
        raise MeasureError("gate sweep: too few points or no drain voltage")
    order = np.argsort(vg)
    vg, current = vg[order], current[order]
    if vg[-1] - vg[0] < 0.5 or current[-1] <= 0:
        raise MeasureError("gate sweep does not turn the switch on")
    gon, von = current[-1] / vd, vg[-1]
    ron = 1.0 / gon

    # on a uniform gate grid, so that the flat top does not outweigh the turn-on
    grid = np.linspace(vg[0], von, 121)
    measured = np.interp(grid, vg, current / vd)
    used = measured > GATE_FLOOR * gon
    if used.sum() < 10:
        raise MeasureError("gate sweep: too few points above the floor")

    def error(p):
        params = dict(ron=ron, rser=p[0], von=von, vt=p[1], vs=p[2])
        return (conductance(params, grid[used]) - measured[used]) / gon

    fit = least_squares(error, [0.5 * ron, 0.5 * von, 0.05],
                        bounds=([0.0, 0.0, 1e-3], [0.99 * ron, von, 0.5]))
    worst = 100 * np.abs(fit.fun).max()
    if not fit.success or worst > GATE_FIT_PCT:
        raise MeasureError(f"gate fit misses by {worst:.2f}% of the full conductance")
    return dict(ron=ron, rser=fit.x[0], von=von, vt=fit.x[1], vs=fit.x[2], gate_fit_pct=worst)


def current_limit(params, vg):
    """Saturation current of the model at gate voltage vg."""
    square = params["wq"] * softplus((vg - params["vq"]) / params["wq"])
    return 1.0 / (1.0 / params["isat"] + 1.0 / (params["kq"] * square ** 2 + 1e-15))


def drain_current(params, vg, vd):
    """Drain current of the switched-on model, as the Verilog-A writes it."""
    limit = current_limit(params, vg)
    return limit * np.tanh(vd / (limit / conductance(params, vg))) * (1 + params["lam"] * np.abs(vd))


def fit_saturation(gate, vd, current, vg, current_vg, vsat):
    """isat and lambda from a drain sweep with the gate on (current against vd), then kq, vq and wq
    from a gate sweep with the drain at vsat (current_vg against vg); gate holds the gate fit."""
    vd, current, vg, current_vg = (np.asarray(x, float) for x in (vd, current, vg, current_vg))
    if len(vd) < 10 or len(vd) != len(current) or np.any(np.diff(vd) <= 0) or vd[0] < 0:
        raise MeasureError("drain sweep: too few points, or not rising from 0 V")
    if current[-1] <= 0 or vd[-1] < 0.3:
        raise MeasureError("drain sweep: no current, or too short to saturate")
    if len(vg) < 20 or len(vg) != len(current_vg) or current_vg.max() <= 0 or vsat < 0.3:
        raise MeasureError("saturated gate sweep: too few points, or no current")
    order = np.argsort(vg)
    vg, current_vg = vg[order], current_vg[order]
    params = dict(gate, kq=1e3, vq=0.0, wq=0.05)

    # The channel's square law bears a little on the current with the gate at von, so the two
    # fits are taken in turn, twice.
    def drain_error(p):
        return (drain_current(dict(params, isat=p[0], lam=p[1]), gate["von"], vd) - current) / current.max()

    used = current_vg > GATE_FLOOR * current_vg.max()

    def gate_error(p):
        trial = dict(params, kq=p[0], vq=p[1], wq=p[2])
        return (drain_current(trial, vg[used], vsat) - current_vg[used]) / current_vg.max()

    guess = [1.0, 0.5 * gate["von"], 0.05]
    for _ in range(2):
        fit = least_squares(drain_error, [params.get("isat", current.max()), params.get("lam", 0.1)],
                            bounds=([1e-6, 0.0], [10.0, 10.0]))
        params.update(isat=fit.x[0], lam=fit.x[1])
        fit_vg = least_squares(gate_error, guess, bounds=([1e-4, 0.0, 1e-3], [1e3, gate["von"], 0.5]))
        params.update(kq=fit_vg.x[0], vq=fit_vg.x[1], wq=fit_vg.x[2])
        guess = list(fit_vg.x)
    drain_worst = 100 * np.abs(drain_error([params["isat"], params["lam"]])).max()
    worst = max(drain_worst, 100 * np.abs(gate_error(guess)).max())
    if not (fit.success and fit_vg.success) or worst > SATURATION_FIT_PCT:
        raise MeasureError(f"saturation fit misses by {worst:.2f}% of the top current")
    return dict((key, params[key]) for key in ("isat", "lam", "kq", "vq", "wq")) | {"saturation_fit_pct": worst}


# DRAIN CHARGE
def capacitance(params, v):
    """Quasi-static drain capacitance of the model: both branches' dQ/dV."""
    c0, c1, cx, vk, vw = (params[key] for key in ("c0", "c1", "cx", "vk", "vw"))
    return c0 + c1 * v + cx / (1 + np.exp((v - vk) / vw))


def admittance(params, v, hz=CARRIER_HZ):
    """Small-signal drain admittance of the switched-off model at dc drain voltage v."""
    w = 2 * np.pi * hz
    main = params["c0"] + params["c1"] * v
    knee = params["cx"] / (1 + np.exp((v - params["vk"]) / params["vw"]))
    return (1j * w * main / (1 + 1j * w * main * params["r0"])
            + 1j * w * knee / (1 + 1j * w * knee * params["rx"]))


def fit_drain(v, c, g, hz=CARRIER_HZ):
    """c0, c1, r0, cx, vk, vw and rx from the drain capacitance c (F) and conductance g (S)
    measured at hz with the switch off, at drain voltages v from 0 V up."""
    v, c, g = (np.asarray(x, float) for x in (v, c, g))
    if len(v) < 10 or not len(v) == len(c) == len(g) or np.any(np.diff(v) <= 0) or abs(v[0]) > 1e-9:
        raise MeasureError("charge sweep: too few points, or not rising from 0 V")
    if np.any(c <= 0) or np.any(g <= 0):
        raise MeasureError("charge sweep: capacitance or conductance not positive")
    w = 2 * np.pi * hz
    names = ("c0", "c1", "r0", "cx", "vk", "vw", "rx")
    units = np.array([1e-12, 1e-12, 1.0, 1e-12, 1.0, 1.0, 1.0])

    # The capacitance sets the tuning and is fitted closely; the loss moves the output by
    # tenths of a dB, so it counts a tenth as much.
    def error(p):
        y = admittance(dict(zip(names, p * units)), v, hz)
        return np.concatenate([(y.imag / w - c) / c, LOSS_WEIGHT * (y.real - g) / g])

    top = c[-1] / 1e-12
    guess = [top, 0.0, 1.0, max(c[0] / 1e-12 - top, 0.1), 0.3 * v[-1], 0.03, 30.0]
    fit = least_squares(error, guess, bounds=([0, -10, 0, 0, 0, 1e-3, 0], [100, 10, 100, 100, v[-1], 0.5, 1000]))
    params = dict(zip(names, fit.x * units))

    y = admittance(params, v, hz)
    measured = np.concatenate([[0.0], np.cumsum(0.5 * (c[1:] + c[:-1]) * np.diff(v))])
    fitted = np.concatenate([[0.0], np.cumsum(0.5 * (y.imag[1:] + y.imag[:-1]) / w * np.diff(v))])
    params["charge_fit_pct"] = 100 * np.abs(fitted - measured).max() / measured[-1]
    params["loss_fit_pct"] = 100 * (np.mean(y.real) / np.mean(g) - 1)
    if not fit.success or params["charge_fit_pct"] > CHARGE_FIT_PCT or abs(params["loss_fit_pct"]) > LOSS_FIT_PCT:
        raise MeasureError(f"drain fit misses by {params['charge_fit_pct']:.2f}% of the top charge "
                           f"and {params['loss_fit_pct']:.1f}% of the mean loss")
    return params


# GATE TIMING
def gate_pulse(time, gate, period, start, cycles):
    """Trapezoid of the gate over whole periods from start: levels, delay from start (mod period), 0-100% edges, flat top."""
    keep = waves.window(time, start, cycles, period)
    t, v = time[keep], gate[keep]
    tops = [v[(t >= start + k * period) & (t < start + (k + 1) * period)] for k in range(cycles)]
    if any(len(part) < 4 for part in tops):
        raise MeasureError("gate: too few points a period")
    high = float(np.median([part.max() for part in tops]))
    low = float(np.median([part.min() for part in tops]))
    if high - low < 0.3:
        raise MeasureError("gate does not switch in the steady window")

    def edges(share, rising):
        return waves.crossings(t, v, low + share * (high - low), rising)

    rises, falls = edges(0.5, True), edges(0.5, False)
    if len(rises) < cycles - 1 or len(falls) < cycles - 1:
        raise MeasureError("gate: missing pulses in the steady window")
    r10, r90 = edges(0.1, True), edges(0.9, True)
    f90, f10 = edges(0.9, False), edges(0.1, False)
    rise_times, fall_times, widths = [], [], []
    for r50 in rises:
        f50 = falls[falls > r50]
        before10, after90 = r10[r10 <= r50], r90[r90 >= r50]
        if len(f50) == 0 or len(before10) == 0 or len(after90) == 0:
            continue
        after_f90, after_f10 = f90[f90 <= f50[0]], f10[f10 >= f50[0]]
        if len(after_f90) == 0 or len(after_f10) == 0:
            continue
        rise_times.append(after90[0] - before10[-1])
        fall_times.append(after_f10[0] - after_f90[-1])
        widths.append(f50[0] - r50)
    if len(widths) < cycles // 2:
        raise MeasureError("gate: too few whole pulses in the steady window")

    # phase of the 50% rise, averaged about the first one
    phases = (rises - start) % period
    phase = (phases[0] + np.mean((phases - phases[0] + 0.5 * period) % period - 0.5 * period)) % period
    rise, fall = np.mean(rise_times) / 0.8, np.mean(fall_times) / 0.8
    width = np.mean(widths)
    return dict(low=low, high=high, delay=(phase - 0.5 * rise) % period, rise=rise, fall=fall,
                width=width - 0.5 * (rise + fall), width50=width)


# POWER
def steady_power(time, vout, load, period, cycles, stop):
    """Mean load power over the last whole cycles before stop; the two halves must agree within STEADY_DB."""
    start = stop - cycles * period
    half = cycles // 2
    first = waves.mean_over(time, vout ** 2, start, half, period) / load
    second = waves.mean_over(time, vout ** 2, start + half * period, half, period) / load
    if first <= 0 or second <= 0:
        raise MeasureError("no power in the load")
    drift = abs(10 * np.log10(second / first))
    if drift > STEADY_DB:
        raise MeasureError(f"load power moves {drift:.3f} dB across the steady window")
    return waves.mean_over(time, vout ** 2, start, cycles, period) / load, start
