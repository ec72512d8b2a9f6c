import math

import numpy as np
import pytest

from measure import calibrate, testpin
from measure.waves import MeasureError

FREQ = testpin.CARRIER_HZ


def run(vrep=0.3, vdet=0.5, amplitude=1.0, swap=False, droop=0.0, t_switch=150e-9, t_stop=300e-9):
    """A test-mode run: tm 10 then 01 (or swapped), atest stepping up, a steady sine on the load."""
    time = np.arange(0, t_stop, 10e-12)
    first = time < t_switch
    if swap:
        first = ~first
    phase = 2 * np.pi * FREQ * time
    ripple = 0.01 * np.sin(2 * phase)
    atest = np.where(first, vrep, vdet + ripple)
    envelope = amplitude * (1 - droop * time / t_stop)
    return {
        "time": time,
        "vatest": atest,
        "vout": envelope * np.sin(phase),
        "tm1": np.where(first, 1.2, 0.0),
        "tm0": np.where(first, 0.0, 1.2),
    }


def write(path, data):
    names = ["time", "vatest", "vout", "tm1", "tm0"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))


K_EXACT = 10.0 - 20 * math.log10(0.2)     # 1 V peak into 50 ohm is 10 dBm; vdiff 0.2 V


def test_known_sine_and_steps():
    result = testpin.figures(run(), K_EXACT)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert result["vrep_v"] == pytest.approx(0.3, abs=1e-4)
    assert result["vdet_v"] == pytest.approx(0.5, abs=1e-4)
    assert result["vdiff_v"] == pytest.approx(0.2, abs=1e-4)
    assert result["err_db"] == pytest.approx(0.0, abs=0.01)


def test_half_amplitude_is_six_db_down():
    full = testpin.figures(run(amplitude=1.0), K_EXACT)
    half = testpin.figures(run(amplitude=0.5), K_EXACT)
    assert full["pout_dbm"] - half["pout_dbm"] == pytest.approx(6.02, abs=0.02)
    assert half["err_db"] == pytest.approx(6.02, abs=0.02)


def test_half_reading_predicts_six_db_less():
    # the reading and the power halve together: still no error
    result = testpin.figures(run(vrep=0.3, vdet=0.4, amplitude=0.5), K_EXACT)
    assert result["pred_dbm"] == pytest.approx(10.0 - 6.02, abs=0.02)
    assert result["err_db"] == pytest.approx(0.0, abs=0.02)


def test_error_is_absolute_in_both_directions():
    high = testpin.figures(run(), K_EXACT + 0.4)
    low = testpin.figures(run(), K_EXACT - 0.7)
    assert high["err_db"] == pytest.approx(0.4, abs=0.01)
    assert low["err_db"] == pytest.approx(0.7, abs=0.01)


def test_detector_read_before_replica_fails():
    with pytest.raises(MeasureError):
        testpin.figures(run(swap=True), K_EXACT)


def test_reading_below_replica_fails():
    with pytest.raises(MeasureError):
        testpin.figures(run(vrep=0.5, vdet=0.3), K_EXACT)


def test_short_window_fails():
    with pytest.raises(MeasureError):
        testpin.figures(run(t_switch=280e-9), K_EXACT)


def test_unsteady_power_fails():
    with pytest.raises(MeasureError):
        testpin.figures(run(droop=0.3), K_EXACT)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(MeasureError):
        testpin.load_k(str(tmp_path / "testpin.toml"))


@pytest.mark.parametrize("text", ["k_db = [1, 2\n", "k_db = 'twenty'\n", "vdiff_v = 0.2\n", "k_db = nan\n"])
def test_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "testpin.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        testpin.load_k(str(path))


def test_missing_waveform_file_exits_nonzero(tmp_path, capsys):
    cal = tmp_path / "testpin.toml"
    cal.write_text("k_db = 24.0\n")
    assert testpin.main(["testpin", str(tmp_path / "none.txt")], str(cal)) != 0
    assert "err_db" not in capsys.readouterr().out


def test_garbled_waveform_file_exits_nonzero(tmp_path, capsys):
    cal = tmp_path / "testpin.toml"
    cal.write_text("k_db = 24.0\n")
    wave = tmp_path / "testpin.txt"
    wave.write_text("time vatest vout tm1 tm0\n0 0.3 0.1 1.2\n1e-9 x 0.2 1.2 0\n")
    assert testpin.main(["testpin", str(wave)], str(cal)) != 0
    assert "err_db" not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, capsys):
    cal = tmp_path / "testpin.toml"
    cal.write_text(f"k_db = {K_EXACT + 0.25}\n")
    wave = tmp_path / "testpin.txt"
    write(wave, run())
    assert testpin.main(["testpin", str(wave)], str(cal)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["err_db"]) == pytest.approx(0.25, abs=0.01)
    assert float(lines["pout_dbm"]) == pytest.approx(10.0, abs=0.01)


def typical_run(tmp_path, header="* run at tt, 1.2 V, 27 C", sample=False):
    folder = tmp_path / "run"
    folder.mkdir()
    libs = "mos_tt_mismatch" if sample else "mos_tt"
    (folder / "run.sp").write_text(f"{header}\n.lib /kit/cornerMOSlv.lib {libs}\n")
    write(folder / "testpin.txt", run(vrep=0.3, vdet=0.45, amplitude=0.8))
    return folder


def test_calibration_round_trip(tmp_path):
    folder = typical_run(tmp_path)
    target = tmp_path / "calib" / "testpin.toml"
    k = calibrate.calibrate(str(folder), str(target))
    # 0.8 V peak: 8.062 dBm; vdiff 0.15 V: -16.478 dB
    assert k == pytest.approx(8.062 + 16.478, abs=0.01)
    assert target.read_text().startswith("# Generated by measure/calibrate.py")
    assert testpin.load_k(str(target)) == pytest.approx(k, abs=1e-5)
    result = testpin.figures(run(vrep=0.3, vdet=0.45, amplitude=0.8), testpin.load_k(str(target)))
    assert result["err_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("header, sample", [("* run at ss, 1.08 V, -20 C", False),
                                            ("* run at tt, 1.2 V, 27 C", True)])
def test_calibration_refuses_other_runs(tmp_path, header, sample):
    folder = typical_run(tmp_path, header, sample)
    with pytest.raises(MeasureError):
        calibrate.calibrate(str(folder), str(tmp_path / "testpin.toml"))


def test_calibration_without_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        calibrate.calibrate(str(tmp_path), str(tmp_path / "testpin.toml"))
