import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rest  # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from wavefiles import run_main, write  # noqa: E402

VDD = 1.2
PERIOD = 1 / 403e6
STEP = 5e-12
EDGE = 40e-12
STOP = 72.25 * PERIOD
END = STOP + 50e-9
ROOT = Path(__file__).resolve().parents[1]


def square(time, until, level_after, settle_at):
    """Receiver output: 50% square wave up to `until`, then `level_after` from `settle_at`."""
    phase = (time / PERIOD) % 1.0
    wave = np.where(phase < 0.5, VDD, 0.0)
    hold = 1.0 - level_after / VDD if level_after is not None else 0.0
    wave = np.where(time >= until, VDD - hold * VDD, wave)
    if level_after is not None:
        ramp = np.clip((time - settle_at) / EDGE + 0.5, 0, 1)
        wave = np.where(time >= until, VDD + (level_after - VDD) * ramp, wave)
    return wave


def bench(p_delay=8e-9, n_delay=3e-9, p_ripple=0.0, n_ripple=0.0, bounce=0.0):
    time = np.arange(0, END, STEP)
    sine = 0.4 * np.sin(2 * np.pi * time / PERIOD)
    vss = bounce * np.sin(2 * np.pi * 1.3 * time / PERIOD)
    data = {
        "time": time,
        "v(ckp_s)": np.where(time < STOP, sine, 0.4),
        "v(ckn_s)": np.where(time < STOP, -sine, -0.4),
        "v(vdd)": np.full_like(time, VDD) + vss,
        "v(vss)": vss,
    }
    for name, delay, ripple in (("v(xdut.ckp)", p_delay, p_ripple), ("v(xdut.ckn)", n_delay, n_ripple)):
        wave = square(time, STOP, 0.0, STOP + delay)
        wave = wave + np.where(time > STOP + delay + 2 * PERIOD,
                               ripple * np.sin(2 * np.pi * time / PERIOD), 0.0)
        data[name] = wave + vss
    return data


def test_rest_time_is_the_later_side():
    result = rest.figures(bench(p_delay=8e-9, n_delay=3e-9))
    assert result["rx_rest_ns"] == pytest.approx(8.0, abs=0.1)


def test_rest_time_takes_the_worst_side_in_either_order():
    first = rest.figures(bench(p_delay=12e-9, n_delay=4e-9))["rx_rest_ns"]
    second = rest.figures(bench(p_delay=4e-9, n_delay=12e-9))["rx_rest_ns"]
    assert first == pytest.approx(12.0, abs=0.1)
    assert second == pytest.approx(12.0, abs=0.1)


def test_residual_swing_is_peak_to_peak_on_the_worse_side():
    first = rest.figures(bench(p_ripple=0.03, n_ripple=0.01))["rx_rest_mv"]
    second = rest.figures(bench(p_ripple=0.01, n_ripple=0.03))["rx_rest_mv"]
    assert first == pytest.approx(60, abs=2)
    assert second == pytest.approx(60, abs=2)


def test_ground_bounce_common_to_output_and_vss_is_not_swing():
    result = rest.figures(bench(bounce=0.05))
    assert result["rx_rest_mv"] == pytest.approx(0, abs=2)
    assert result["rx_rest_ns"] == pytest.approx(8.0, abs=0.1)


def test_supply_ripple_under_an_output_at_rest_high_is_not_swing():
    data = bench()
    ripple = 0.04 * np.sin(2 * np.pi * data["time"] / PERIOD)
    data["v(vdd)"] = data["v(vdd)"] + ripple
    data["v(xdut.ckp)"] = np.where(data["time"] < STOP, data["v(xdut.ckp)"], VDD + ripple)
    result = rest.figures(data)
    assert result["rx_rest_mv"] == pytest.approx(0, abs=2)
    assert result["rx_rest_ns"] == pytest.approx(3.0, abs=0.1)


def test_output_still_switching_fails():
    data = bench()
    data["v(xdut.ckn)"] = square(data["time"], END + 1, None, 0)
    with pytest.raises(MeasureError):
        rest.figures(data)


def test_output_dead_before_the_stop_fails():
    data = bench()
    data["v(xdut.ckp)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        rest.figures(data)


def test_clock_that_never_stops_fails():
    data = bench()
    data["v(ckn_s)"] = -0.4 * np.sin(2 * np.pi * data["time"] / PERIOD)
    with pytest.raises(MeasureError):
        rest.figures(data)




def test_main_prints_both_figures(tmp_path):
    write(tmp_path / "rest.txt", bench(p_ripple=0.02))
    result = run_main("measure.rest", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["rx_rest_ns"]) == pytest.approx(8.0, abs=0.1)
    assert float(lines["rx_rest_mv"]) == pytest.approx(40, abs=2)


def test_missing_file_fails(tmp_path):
    result = run_main("measure.rest", tmp_path)
    assert result.returncode != 0
    assert "rx_rest_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "rest.txt").write_text("time v(ckp_s)\n0 0\n1e-9 oops\n")
    result = run_main("measure.rest", tmp_path)
    assert result.returncode != 0
    assert "rx_rest_ns" not in result.stdout


def test_missing_column_fails(tmp_path):
    data = bench()
    del data["v(xdut.ckn)"]
    write(tmp_path / "rest.txt", data)
    result = run_main("measure.rest", tmp_path)
    assert result.returncode != 0
