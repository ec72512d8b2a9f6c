import numpy as np
import pytest

from measure import restart
from measure.waves import MeasureError

PERIOD = 1 / restart.CARRIER_HZ
STOP = 48.25 * PERIOD
GAP = 18 * PERIOD


def gate(time, width, start=0.0):
    """Square gate pulses of one width a period from start, 1.2 V high."""
    phase = ((time - start) / PERIOD) % 1.0
    return np.where(phase < width / PERIOD, 1.2, 0.0)


def case(return_width=2.1e-9, gap=GAP):
    time = np.arange(0, STOP + gap + 40e-9, 5e-12)
    back = STOP + gap
    clock = np.where(time < STOP, 0.6 * np.sin(2 * np.pi * time / PERIOD),
                     np.where(time < back, 0.6, 0.6 * np.sin(2 * np.pi * (time - gap) / PERIOD)))
    running = (time < STOP) | (time >= back)
    normal = gate(time, 1.3e-9)
    late = np.where(time < back + 10 * PERIOD, gate(time, return_width, back), normal)
    gn = np.where(running, np.where(time < STOP, normal, late), 0.0)
    return {"time": time, "vckp": clock, "vdp": 2.5 + 0 * time,
            "vdn": np.where(time > back, 3.4, 2.5), "gp": np.where(running, normal, 0.0), "gn": gn}


def test_long_pulses_on_return_are_read():
    result = restart.figures(case())
    assert result["gap_ns"] == pytest.approx(1e9 * GAP, abs=0.05)
    assert result["gn_normal_ps"] == pytest.approx(1300, abs=10)
    assert result["gn_return_ps"] == pytest.approx(2100, abs=10)
    assert result["gp_return_ps"] == pytest.approx(1300, abs=10)
    assert result["vd_return_v"] == pytest.approx(3.4)


def with_monitor(delay):
    data = case()
    stop = STOP
    lost = np.where((data["time"] >= stop + delay) & (data["time"] < STOP + GAP), 1.2, 0.0)
    data["lostp"] = lost
    data["lostn"] = 0 * lost
    return data


def test_monitor_delay_is_read_from_the_stop():
    result = restart.figures(with_monitor(4e-9))
    assert result["monitor_flagged"] == 1
    assert result["lost_ns"] == pytest.approx(4.0, abs=0.02)
    swapped = with_monitor(7e-9)
    swapped["lostp"], swapped["lostn"] = swapped["lostn"], swapped["lostp"]
    assert restart.figures(swapped)["lost_ns"] == pytest.approx(7.0, abs=0.02)


def test_unflagged_gap_is_reported():
    data = with_monitor(4e-9)
    data["lostp"] = np.where(data["time"] < 20e-9, 1.2, 0.0)
    result = restart.figures(data)
    assert result["monitor_flagged"] == 0
    assert "lost_ns" not in result


def test_monitor_with_one_side_missing_fails():
    data = with_monitor(4e-9)
    del data["lostn"]
    with pytest.raises(MeasureError):
        restart.figures(data)


def test_clock_without_a_gap_fails():
    data = case()
    data["vckp"] = 0.6 * np.sin(2 * np.pi * data["time"] / PERIOD)
    with pytest.raises(MeasureError):
        restart.figures(data)


def test_drive_back_is_timed_from_the_return():
    data = case()
    late = STOP + GAP + 30e-9
    for name in ("gp", "gn"):
        data[name] = np.where((data["time"] < STOP) | (data["time"] >= late), data[name], 0.0)
    result = restart.figures(data)
    assert result["drive_back_ns"] == pytest.approx(30.0, abs=1.0)


def test_drive_that_never_resumes_reads_the_whole_run():
    data = case()
    for name in ("gp", "gn"):
        data[name] = np.where(data["time"] < STOP, data[name], 0.0)
    result = restart.figures(data)
    assert result["drive_back_ns"] == pytest.approx(40.0, abs=0.01)
    assert "gp_return_ps" not in result


def test_gate_without_pulses_before_the_stop_reads_no_normal_width():
    data = case()
    data["gp"] = np.where(data["time"] < STOP, 0.0, data["gp"])
    result = restart.figures(data)
    assert "gp_normal_ps" not in result
    assert result["gn_normal_ps"] == pytest.approx(1300, abs=10)


def test_monitor_that_never_rises_fails():
    data = with_monitor(4e-9)
    data["lostp"] = 0 * data["lostp"]
    with pytest.raises(MeasureError):
        restart.figures(data)


def with_limit(settle_ns, drv_on_ns):
    data = case()
    time = data["time"]
    back = STOP + GAP
    late = time < back + settle_ns * 1e-9
    data["ontvbp"] = np.where(late, 1.2, 0.6)
    data["ontvbn"] = np.where(late, 0.0, 0.4)
    data["ontvr"] = np.where(late, 1.2, 0.55)
    data["drvon"] = np.where((time < STOP + 5e-9) | (time >= back + drv_on_ns * 1e-9), 1.2, 0.0)
    data["vddc"] = np.full_like(time, 1.2)
    return data


def test_limit_is_judged_against_the_rerun_wake():
    result = restart.figures(with_limit(10.0, 30.0))
    assert result["ontime_ready_rerun_ns"] == pytest.approx(20.0, abs=2e9 * PERIOD)


def test_limit_after_the_rerun_wake_is_negative():
    result = restart.figures(with_limit(35.0, 20.0))
    assert result["ontime_ready_rerun_ns"] < -12.0


def test_limit_without_drv_on_fails():
    data = with_limit(10.0, 30.0)
    del data["drvon"]
    with pytest.raises(MeasureError, match="drvon"):
        restart.figures(data)


def test_no_rerun_wake_leaves_the_ready_figure_out():
    data = with_limit(10.0, 30.0)
    data["drvon"] = np.where(data["time"] < STOP + 5e-9, 1.2, 0.0)
    result = restart.figures(data)
    assert "ontime_ready_rerun_ns" not in result
    assert "drive_back_ns" in result
