import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rx  # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from wavefiles import run_main, write  # noqa: E402

VDD = 1.2
PERIOD = 1 / 403e6
STEP = 2e-12
EDGE = 40e-12
T_EN = 5e-9
ROOT = Path(__file__).resolve().parents[1]


def pulses(time, starts, widths, levels):
    """Trapezoid pulses with 40 ps edges."""
    wave = np.zeros_like(time)
    for start, width, level in zip(starts, widths, levels):
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, level * (rise - fall))
    return wave


def side(time, first_full, runts=0, narrow_at=None, narrow_width=None, skip=None):
    """A receiver output: partial-swing runts, then full pulses at the clock period."""
    count = int((time[-1] - first_full) / PERIOD) - 1
    starts = [first_full + k * PERIOD for k in range(-runts, count)]
    levels = [0.8 * VDD] * runts + [VDD] * count
    widths = [PERIOD / 2] * len(starts)
    if narrow_at is not None:
        index = int(round((narrow_at - first_full) / PERIOD)) + runts
        widths[index] = narrow_width
    if skip is not None:
        index = int(round((skip - first_full) / PERIOD)) + runts
        levels[index] = 0.0
    return pulses(time, starts, widths, levels)


def bench(p_start=20e-9, n_start=22e-9, rx_ok_at=50e-9, stop=90e-9, **extra):
    time = np.arange(0, stop, STEP)
    data = {
        "time": time,
        "v(en)": pulses(time, [T_EN], [1.0], [VDD]),
        "v(rx_ok)": pulses(time, [rx_ok_at], [1.0], [VDD]),
        "v(ckp_src)": 0.15 * np.sin(2 * np.pi * time / PERIOD),
        "v(vdd)": np.full_like(time, VDD),
    }
    data["v(ckp)"] = side(time, p_start, runts=3, **extra.get("p", {}))
    data["v(ckn)"] = side(time, n_start, runts=3, **extra.get("n", {}))
    return data


def test_start_is_the_first_full_cycle_of_the_later_side():
    result = rx.figures(bench(p_start=20e-9, n_start=23e-9))
    assert result["start_ns"] == pytest.approx(23 - 5, abs=0.02)


def test_start_takes_the_worst_side_in_either_order():
    first = rx.figures(bench(p_start=20e-9, n_start=27e-9))["start_ns"]
    second = rx.figures(bench(p_start=27e-9, n_start=20e-9))["start_ns"]
    assert first == pytest.approx(22, abs=0.02)
    assert second == pytest.approx(22, abs=0.02)


def test_a_missing_cycle_moves_the_start_past_it():
    result = rx.figures(bench(p_start=20e-9, n_start=20e-9, p={"skip": 30e-9}))
    gap = 20e-9 + round(10e-9 / PERIOD) * PERIOD
    assert result["start_ns"] == pytest.approx((gap + PERIOD - T_EN) * 1e9, abs=0.02)


def test_full_pulses_give_half_a_period():
    result = rx.figures(bench())
    assert result["pulse_min_ps"] == pytest.approx(PERIOD / 2 * 1e12, abs=5)


def test_narrowest_pulse_after_rx_ok_on_either_side():
    narrow = {"narrow_at": 70e-9, "narrow_width": 0.9e-9}
    on_n = rx.figures(bench(n=narrow))["pulse_min_ps"]
    on_p = rx.figures(bench(p=narrow))["pulse_min_ps"]
    assert on_n == pytest.approx(900, abs=5)
    assert on_p == pytest.approx(900, abs=5)


def test_a_narrow_pulse_before_rx_ok_is_ignored():
    result = rx.figures(bench(p={"narrow_at": 40e-9, "narrow_width": 0.3e-9}))
    assert result["pulse_min_ps"] == pytest.approx(PERIOD / 2 * 1e12, abs=5)


def test_a_narrow_low_pulse_counts():
    # a high pulse of T - 0.7 ns leaves a low pulse of 0.7 ns
    result = rx.figures(bench(n={"narrow_at": 70e-9, "narrow_width": PERIOD - 0.7e-9}))
    assert result["pulse_min_ps"] == pytest.approx(700, abs=5)


def test_no_rx_ok_fails():
    data = bench()
    data["v(rx_ok)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        rx.figures(data)


def test_output_that_never_starts_fails():
    data = bench()
    data["v(ckn)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        rx.figures(data)




def test_main_prints_both_figures(tmp_path):
    write(tmp_path / "rx.txt", bench(stop=80e-9))
    result = run_main("measure.rx", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["start_ns"]) == pytest.approx(17, abs=0.02)
    assert float(lines["pulse_min_ps"]) == pytest.approx(PERIOD / 2 * 1e12, abs=5)


def test_missing_file_fails(tmp_path):
    result = run_main("measure.rx", tmp_path)
    assert result.returncode != 0
    assert "start_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "rx.txt").write_text("time v(en)\n0 0\n1e-9 oops\n")
    result = run_main("measure.rx", tmp_path)
    assert result.returncode != 0
    assert "start_ns" not in result.stdout


def test_missing_column_fails(tmp_path):
    data = bench(stop=80e-9)
    del data["v(ckn)"]
    write(tmp_path / "rx.txt", data)
    result = run_main("measure.rx", tmp_path)
    assert result.returncode != 0


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.rx"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
