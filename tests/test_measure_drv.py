import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import drv  # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from wavefiles import run_main, write  # noqa: E402

VDD = 1.2
PERIOD = 1 / drv.CARRIER_HZ
STEP = 2e-12
EDGE = 30e-12
STOP = 16.25 * PERIOD
ROOT = Path(__file__).resolve().parents[1]


def square(time, rises, width):
    """Rail-to-rail pulses with 30 ps edges; width may be a list, one a pulse."""
    widths = np.broadcast_to(width, len(rises))
    wave = np.zeros_like(time)
    for rise, high in zip(rises, widths):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - high) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def bench(duty_p=0.49, duty_n=0.49, limit_p=0.6, limit_n=0.6, delay=100e-12,
          shift_n=0.0, long_p=None, stop=STOP + 10e-9):
    """Receiver outputs and gates; each clock stops high at its own crest."""
    time = np.arange(0, stop, STEP)
    rises_p = np.arange(0.0, STOP, PERIOD)
    rises_n = rises_p + 0.5 * PERIOD + shift_n
    width_p = np.full(len(rises_p), duty_p * PERIOD)
    width_n = np.full(len(rises_n), duty_n * PERIOD)
    if long_p is not None:
        width_p[-3] = long_p * PERIOD
    width_p[-1] = width_n[-1] = stop
    gate_p = width_p.copy()
    gate_n = width_n.copy()
    gate_p[-1] = limit_p * PERIOD
    gate_n[-1] = limit_n * PERIOD
    return {
        "time": time,
        "ckp": square(time, rises_p, width_p),
        "ckn": square(time, rises_n, width_n),
        "gp": square(time, rises_p + delay, gate_p),
        "gn": square(time, rises_n + delay, gate_n),
    }


def test_known_ratio():
    # the gate falls 'delay' after the clock in both cases, so the ratio is that of the widths
    result = drv.figures(bench(duty_p=0.5, duty_n=0.5, limit_p=0.75, limit_n=0.75))
    normal = 0.5 * PERIOD + 100e-12
    limit = 0.75 * PERIOD + 100e-12
    assert result["oneshot_ratio"] == pytest.approx(limit / normal, rel=2e-3)
    assert result["oneshot_p_ps"] == pytest.approx(limit * 1e12, abs=3)
    assert result["normal_max_ps"] == pytest.approx(normal * 1e12, abs=3)


def test_half_the_limit_reads_below_one():
    result = drv.figures(bench(duty_p=0.4, duty_n=0.4, limit_p=0.2, limit_n=0.6))
    assert result["oneshot_ratio"] == pytest.approx(
        (0.2 * PERIOD + 100e-12) / (0.4 * PERIOD + 100e-12), rel=2e-3)


def test_a_cut_normal_pulse_reads_below_one():
    # every gate falls 0.45 T after its rising clock, inside a clock pulse of 0.5 T
    data = bench(duty_p=0.5, duty_n=0.5, limit_p=0.45, limit_n=0.45, delay=0.0)
    rises = np.arange(0.0, STOP, PERIOD)
    data["gp"] = square(data["time"], rises, 0.45 * PERIOD)
    data["gn"] = square(data["time"], rises + 0.5 * PERIOD, 0.45 * PERIOD)
    assert drv.figures(data)["oneshot_ratio"] == pytest.approx(0.9, rel=2e-3)


def test_worse_limit_on_either_side():
    short_p = drv.figures(bench(limit_p=0.55, limit_n=0.7))["oneshot_ratio"]
    short_n = drv.figures(bench(limit_p=0.7, limit_n=0.55))["oneshot_ratio"]
    expected = (0.55 * PERIOD + 100e-12) / (0.49 * PERIOD + 100e-12)
    assert short_p == pytest.approx(expected, rel=2e-3)
    assert short_n == pytest.approx(expected, rel=2e-3)


def test_longer_normal_pulse_on_either_side():
    long_p = drv.figures(bench(duty_p=0.52, duty_n=0.48))["oneshot_ratio"]
    long_n = drv.figures(bench(duty_p=0.48, duty_n=0.52))["oneshot_ratio"]
    expected = (0.6 * PERIOD + 100e-12) / (0.52 * PERIOD + 100e-12)
    assert long_p == pytest.approx(expected, rel=2e-3)
    assert long_n == pytest.approx(expected, rel=2e-3)


def test_one_long_pulse_sets_the_normal_maximum():
    result = drv.figures(bench(long_p=0.55))
    assert result["normal_max_ps"] == pytest.approx((0.55 * PERIOD + 100e-12) * 1e12, abs=3)


def test_skew_of_a_late_n_side():
    # both high for 0.49 T: ckn falls 0.01 T early against ckp's rise and rises 0.01 T late
    result = drv.figures(bench(shift_n=40e-12))
    assert result["skew_rise_ps"] == pytest.approx(40 - 0.01 * PERIOD * 1e12, abs=2)
    assert result["skew_fall_ps"] == pytest.approx(40 + 0.01 * PERIOD * 1e12, abs=2)
    assert result["skew_ps"] == pytest.approx(40, abs=2)


def test_skew_keeps_its_sign():
    late = drv.figures(bench(duty_p=0.5, duty_n=0.5, shift_n=30e-12))
    early = drv.figures(bench(duty_p=0.5, duty_n=0.5, shift_n=-30e-12))
    assert late["skew_ps"] == pytest.approx(30, abs=2)
    assert early["skew_ps"] == pytest.approx(-30, abs=2)
    assert early["skew_fall_ps"] == pytest.approx(-30, abs=2)


def test_unequal_duty_splits_the_edges():
    # ckn high for 0.52 T against 0.5 T: its falling edge is 0.02 T late, its rising edge on time
    result = drv.figures(bench(duty_p=0.5, duty_n=0.52))
    assert result["skew_rise_ps"] == pytest.approx(0.02 * PERIOD * 1e12, abs=2)
    assert result["skew_fall_ps"] == pytest.approx(0, abs=2)
    assert result["skew_ps"] == pytest.approx(0.01 * PERIOD * 1e12, abs=2)


def test_clock_that_falls_before_the_limit_fails():
    data = bench()
    time = data["time"]
    data["ckp"] = np.where(time > STOP + 0.3 * PERIOD, 0.0, data["ckp"])
    with pytest.raises(MeasureError):
        drv.figures(data)


def test_gate_that_never_falls_fails():
    data = bench()
    data["gp"] = np.where(data["time"] > STOP, VDD, data["gp"])
    with pytest.raises(MeasureError):
        drv.figures(data)


def test_run_ending_at_the_stop_fails():
    with pytest.raises(MeasureError):
        drv.figures(bench(stop=STOP + 0.9 * PERIOD))


def test_missing_column_fails():
    data = bench()
    del data["gn"]
    with pytest.raises(MeasureError):
        drv.figures(data)




def test_main_prints_the_ratio(tmp_path):
    write(tmp_path / "drv.txt", bench())
    result = run_main("measure.drv", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    expected = (0.6 * PERIOD + 100e-12) / (0.49 * PERIOD + 100e-12)
    assert float(lines["oneshot_ratio"]) == pytest.approx(expected, rel=2e-3)


def test_missing_file_fails(tmp_path):
    result = run_main("measure.drv", tmp_path)
    assert result.returncode != 0
    assert "oneshot_ratio" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "drv.txt").write_text("time ckp ckn gp gn\n0 0 0 0 0\n1e-9 oops 0 0 0\n")
    result = run_main("measure.drv", tmp_path)
    assert result.returncode != 0
    assert "oneshot_ratio" not in result.stdout
