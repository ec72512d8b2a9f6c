"""Waveform files written by ngspice's wrdata, and the sums taken over them."""

import os
import sys
import numpy as np


class MeasureError(RuntimeError):
    pass


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def load(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return {name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0].lower() != scale:
            raise MeasureError(f"{path}: first line is not a vector-name header starting with {scale}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def resample(waves, step):
    """The same waveforms on a uniform time grid."""
    time = waves["time"]
    grid = np.arange(time[0], time[-1], step)
    return {name: (grid if name == "time" else np.interp(grid, time, values))
            for name, values in waves.items()}


def window(time, start, cycles, period):
    """Index mask of exactly `cycles` whole periods from `start`."""
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 0.5 * (time[1] - time[0]):
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s lies outside the run")
    return (time >= start) & (time < stop)


def mean_over(time, values, start, cycles, period):
    """Time average over whole periods, by the trapezoid rule on the raw points."""
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s lies outside the run")
    grid = np.linspace(start, stop, int(round(cycles * period / 1e-12)) + 1)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def crossings(time, values, level, rising=True):
    """Times at which values cross level, interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_power(time, values, resistance, period, start=None):
    """Mean power into a resistance over each whole period from start; returns (period starts, watts)."""
    start = time[0] if start is None else start
    count = int(np.floor((time[-1] - start) / period))
    if count < 1:
        raise MeasureError("less than one whole period of data")
    starts = start + period * np.arange(count)
    powers = np.array([mean_over(time, values ** 2, t, 1, period) for t in starts]) / resistance
    return starts, powers


def harmonic_dbc(time, values, period, start, cycles, order):
    """Harmonic `order` against the fundamental, in dBc, over whole periods."""
    points = 64 * cycles
    grid = start + np.arange(points) * (cycles * period / points)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("harmonic window lies outside the run")
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values)))
    fundamental = spectrum[cycles]
    harmonic = spectrum[order * cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(max(harmonic, 1e-30) / fundamental)


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts} W is not positive")
    return 10 * np.log10(watts / 1e-3)


def argument_or_run_file(argv, name):
    """The waveform file named on the command line, else NAME in the run folder."""
    return argv[1] if len(argv) > 1 else os.path.join(run_dir(), name)


def report(tool, compute):
    """Print each figure as 'name = value'; a MeasureError prints nothing and gives exit 1."""
    try:
        result = compute()
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
