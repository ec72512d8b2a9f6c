import sys
from pathlib import Path

import numpy as np
import pytest

from measure import pa, waves
from measure.waves import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wavefiles import run_main, write as write_waves  # noqa: E402

PERIOD = 1 / pa.CARRIER_HZ


def burst(amplitude=1.0, rise_ns=40.0, idrain=10e-3, idd=3e-3, dp_peak=2.5, dn_peak=2.4,
          t_on=5e-9, t_off=200e-9, t_stop=230e-9, third=0.0, rail_ns=None, ref_ns=20.0, drv_on_ns=60.0,
          cut=None, frequency=pa.CARRIER_HZ, step_deg=0.0, step_at=100e-9, skip_at=None):
    time = np.arange(0, t_stop, 2e-12)
    on = (time >= t_on) & (time < t_off)
    envelope = np.where(on, amplitude * (1 - np.exp(-(time - t_on) / (rise_ns * 1e-9))), 0.0)
    phase = 2 * np.pi * frequency * time + np.radians(step_deg) * (time >= step_at)
    rail = 1.2 * np.clip(0.3 + (time - t_on) / (rail_ns * 1e-9), 0, 1) if rail_ns else np.full_like(time, 1.2)
    rail = np.where(on, rail, 0.0)
    gate = np.where(on & (np.sin(phase) > 0), rail, 0.0)
    gaten = np.where(on & (np.sin(phase) < 0), rail, 0.0)
    # lim_p falls in the last cut of each high phase of ckp when cut is set
    clock = np.sin(phase)
    limit = np.full_like(time, 1.2)
    if cut is not None:
        limit = np.where((clock > 0) & (clock < np.sin(np.pi * cut)) & (np.cos(phase) < 0), 0.0, 1.2)
    # skip_n high for one period from skip_at
    skip = np.zeros_like(time)
    if skip_at is not None:
        skip = np.where((time >= skip_at) & (time < skip_at + 1 / frequency), 1.2, 0.0)
    return {
        "time": time,
        "vout": envelope * (np.sin(phase) + third * np.sin(3 * phase)),
        "vpap": np.full_like(time, 0.8), "vpan": np.full_like(time, 0.8),
        "ipap": np.where(on, idrain / 2, 0.0), "ipan": np.where(on, idrain / 2, 0.0),
        "idd": np.where(on, idd, 1e-9), "vddb": np.full_like(time, 1.2),
        "vdp": dp_peak * np.abs(np.sin(phase / 2)), "vdn": dn_peak * np.abs(np.cos(phase / 2)),
        "ven": np.where(on, 1.2, 0.0), "gp": gate, "gn": gaten, "vdrv": rail,
        # the limit's nodes: the bias and the reset level step to their final values at ref_ns
        "ontvbp": np.where(time < t_on + ref_ns * 1e-9, 1.2, 0.6),
        "ontvbn": np.where(time < t_on + ref_ns * 1e-9, 0.0, 0.4),
        "ontvr": np.where(time < t_on + ref_ns * 1e-9, 1.2, 0.55),
        "drvon": np.where(on & (time >= t_on + drv_on_ns * 1e-9), 1.2, 0.0),
        "vddc": np.full_like(time, 1.2),
        "ckp": np.where(clock > 0, 1.2, 0.0), "ckn": np.where(clock < 0, 1.2, 0.0),
        "limp": limit, "limn": np.full_like(time, 1.2),
        "skipp": np.zeros_like(time), "skipn": skip,
        "fclk": np.full_like(time, frequency),
        "pstep": np.full_like(time, step_deg), "tstep": np.full_like(time, step_at),
    }


def test_power_of_a_known_sine():
    # 1 V peak into 50 ohm is 10 mW: 10 dBm
    result = pa.figures(burst(amplitude=1.0, rise_ns=5))
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_half_amplitude_is_six_db_down():
    full = pa.figures(burst(amplitude=1.0, rise_ns=5))["pout_dbm"]
    half = pa.figures(burst(amplitude=0.5, rise_ns=5))["pout_dbm"]
    assert full - half == pytest.approx(6.02, abs=0.02)


def test_efficiencies_and_supply_power():
    # 10 mW out, 8 mW drain, 3.6 mW vdd
    result = pa.figures(burst(amplitude=1.0, rise_ns=5, idrain=10e-3, idd=3e-3))
    assert result["p_drain_mw"] == pytest.approx(8.0, rel=1e-3)
    assert result["p_vdd_mw"] == pytest.approx(3.6, rel=1e-3)
    assert result["p_supply_mw"] == pytest.approx(11.6, rel=1e-3)
    assert result["eta_drain_pct"] == pytest.approx(125.0, rel=2e-3)
    assert result["eta_total_pct"] == pytest.approx(100 * 10 / 11.6, rel=2e-3)


def test_wake_of_an_exponential_envelope():
    # power within 1 dB once (1 - exp(-t/tau))^2 >= 10^-0.1: t = -tau ln(1 - 10^-0.05)
    tau = 20.0
    expected = -tau * np.log(1 - 10 ** -0.05)
    result = pa.figures(burst(rise_ns=tau))
    # the sliding one-period power lags the envelope by about half a period
    assert result["wake_ns"] == pytest.approx(expected + 0.5 * PERIOD * 1e9, abs=0.8)


def test_peak_picks_the_worst_side_in_either_order():
    assert pa.figures(burst(dp_peak=2.5, dn_peak=2.9))["vd_peak_v"] == pytest.approx(2.9, abs=1e-3)
    assert pa.figures(burst(dp_peak=2.9, dn_peak=2.5))["vd_peak_v"] == pytest.approx(2.9, abs=1e-3)


def test_steady_peak_of_each_side():
    higher_p = pa.figures(burst(dp_peak=2.5, dn_peak=2.25, rise_ns=5))
    higher_n = pa.figures(burst(dp_peak=2.25, dn_peak=2.5, rise_ns=5))
    assert higher_p["vdp_steady_peak_v"] == pytest.approx(2.5, abs=0.01)
    assert higher_p["vdn_steady_peak_v"] == pytest.approx(2.25, abs=0.01)
    assert higher_n["vdp_steady_peak_v"] == pytest.approx(2.25, abs=0.01)
    assert higher_n["vdn_steady_peak_v"] == pytest.approx(2.5, abs=0.01)


def test_third_harmonic():
    result = pa.figures(burst(rise_ns=5, third=0.1))
    assert result["h3_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_gate_pulse_width_is_half_a_period():
    result = pa.figures(burst(rise_ns=5, t_on=2 * PERIOD))
    assert result["gate_min_ps"] == pytest.approx(0.5 * PERIOD * 1e12, abs=5)


def test_runt_at_wake_is_seen():
    # enabled 0.3 T into the p side's high phase: the first p pulse lasts 0.2 T
    result = pa.figures(burst(rise_ns=5, t_on=2.3 * PERIOD))
    assert result["gate_min_ps"] == pytest.approx(0.2 * PERIOD * 1e12, abs=5)


def test_settled_pulses_leave_out_the_runt():
    # the 0.2 T runt at wake falls before the rail settles at 15 ns; later pulses are 0.5 T
    result = pa.figures(burst(rise_ns=5, t_on=2.3 * PERIOD, rail_ns=15))
    assert result["gate_min_ps"] == pytest.approx(0.2 * PERIOD * 1e12, abs=5)
    assert result["gate_min_settled_ps"] == pytest.approx(0.5 * PERIOD * 1e12, abs=5)


def test_rail_that_never_settles_fails():
    data = burst(rise_ns=5)
    data["vdrv"] = np.full_like(data["time"], 1.2)
    with pytest.raises(MeasureError):
        pa.figures(data)


def test_reversed_sense_source_fails():
    data = burst(rise_ns=5)
    data["ipap"], data["ipan"] = -data["ipap"], -data["ipan"]
    with pytest.raises(MeasureError):
        pa.figures(data)


def test_burst_too_short_fails():
    with pytest.raises(MeasureError):
        pa.figures(burst(t_off=60e-9, t_stop=80e-9, rise_ns=5))


def test_output_never_settled_fails():
    data = burst(rise_ns=5)
    data["vout"] = data["vout"] * np.where(data["time"] > 190e-9, 0.1, 1.0)
    with pytest.raises(MeasureError):
        pa.figures(data)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.load(str(tmp_path / "none.txt"))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.load(write(tmp_path / "a.txt", "time vout\n0 1\n1e-9 x\n"))
    with pytest.raises(MeasureError):
        waves.load(write(tmp_path / "b.txt", "0 1\n1e-9 2\n"))
    with pytest.raises(MeasureError):
        waves.load(write(tmp_path / "c.txt", "time vout\n0 1\n0 2\n"))


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pa.main(["pa"]) == 1


def test_crossing_directions():
    time = np.linspace(0, 1, 1001)
    values = np.sin(2 * np.pi * 2 * time)
    assert waves.crossings(time, values, 0.0, rising=True)[0] == pytest.approx(0.5, abs=1e-3)
    assert waves.crossings(time, values, 0.0, rising=False)[0] == pytest.approx(0.25, abs=1e-3)


def test_limit_ready_before_drv_on():
    # the limit settles 20 ns after en and drv_on rises 40 ns later; windows are two periods long
    result = pa.figures(burst(rise_ns=5, ref_ns=20.0, drv_on_ns=60.0))
    assert result["ontime_ready_ns"] == pytest.approx(40.0, abs=2e9 * PERIOD)


def test_limit_late_for_drv_on_is_negative():
    result = pa.figures(burst(rise_ns=5, ref_ns=70.0, drv_on_ns=60.0))
    assert result["ontime_ready_ns"] < -9.0


def test_missing_limit_node_fails():
    data = burst(rise_ns=5)
    del data["ontvr"]
    with pytest.raises(MeasureError, match="ontvr"):
        pa.figures(data)


def test_limit_held_high_through_every_pulse():
    assert pa.figures(burst(rise_ns=5))["lim_high_min"] == pytest.approx(1.0)


def test_limit_that_ends_a_normal_pulse_is_seen():
    assert pa.figures(burst(rise_ns=5, cut=0.1))["lim_high_min"] < 0.5


def test_missing_limit_output_fails():
    data = burst(rise_ns=5)
    del data["limn"]
    with pytest.raises(MeasureError, match="limn"):
        pa.figures(data)


def test_skip_low_through_the_burst():
    assert pa.figures(burst(rise_ns=5))["skip_max"] == pytest.approx(0.0)


def test_skip_in_normal_operation_is_seen():
    assert pa.figures(burst(rise_ns=5, skip_at=150e-9))["skip_max"] == pytest.approx(1.0)


def test_skip_before_the_rail_settles_is_left_out():
    assert pa.figures(burst(rise_ns=5, rail_ns=50.0, skip_at=20e-9))["skip_max"] == pytest.approx(0.0)


def test_skip_at_a_phase_step_is_left_out():
    # a step at 100 ns leaves out one period before it to three after it
    data = burst(rise_ns=5, step_deg=180.0, step_at=100e-9, skip_at=100e-9 + 1 / pa.CARRIER_HZ)
    assert pa.figures(data)["skip_max"] == pytest.approx(0.0)
    data = burst(rise_ns=5, step_deg=180.0, step_at=100e-9, skip_at=100e-9 + 5 / pa.CARRIER_HZ)
    assert pa.figures(data)["skip_max"] == pytest.approx(1.0)


def test_missing_skip_output_fails():
    data = burst(rise_ns=5)
    del data["skipp"]
    with pytest.raises(MeasureError, match="skipp"):
        pa.figures(data)


def pulled(resistance=25.0, third=0.0):
    # the resistor behind a series part: its voltage lags v(out) and has its own size
    data = burst(amplitude=1.0, rise_ns=5)
    time = data["time"]
    envelope = np.where(data["ven"] > 0.6, 1 - np.exp(-(time - 5e-9) / 5e-9), 0.0)
    phase = 2 * np.pi * pa.CARRIER_HZ * time - 0.6
    data["vload"] = envelope * (np.sin(phase) + third * np.sin(3 * phase))
    data["vout"] = 1.4 * data["vout"]
    data["rload"] = np.full_like(data["time"], resistance)
    return data


def test_power_into_the_load_resistor():
    # 1 V peak across 25 ohm is 20 mW, whatever v(out) is; 8 mW drain
    result = pa.figures(pulled(resistance=25.0))
    assert result["pout_dbm"] == pytest.approx(10 * np.log10(20.0), abs=0.01)
    assert result["eta_drain_pct"] == pytest.approx(250.0, rel=2e-3)
    assert result["eta_total_pct"] == pytest.approx(100 * 20 / 11.6, rel=2e-3)


def test_third_harmonic_of_the_load_resistor():
    result = pa.figures(pulled(third=0.1))
    assert result["h3_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_plain_load_columns_match_the_fixed_load():
    data = burst(amplitude=1.0, rise_ns=5)
    plain = pa.figures(data)
    data["vload"] = data["vout"].copy()
    data["rload"] = np.full_like(data["time"], pa.LOAD_OHM)
    assert pa.figures(data) == plain


def test_load_columns_must_come_together():
    data = pulled()
    del data["rload"]
    with pytest.raises(MeasureError, match="vload and rload"):
        pa.figures(data)


def test_load_resistance_must_be_one_value():
    data = pulled()
    data["rload"][-1] = 30.0
    with pytest.raises(MeasureError, match="resistance"):
        pa.figures(data)


# CLOCK OFF THE CARRIER
LOW_HZ = 360e6


def test_power_and_harmonic_at_another_clock_frequency():
    result = pa.figures(burst(rise_ns=5, third=0.1, frequency=LOW_HZ))
    assert result["pout_dbm"] == pytest.approx(10.0 + 10 * np.log10(1 + 0.1 ** 2), abs=0.01)
    assert result["h3_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_third_harmonic_is_taken_at_three_times_the_clock():
    # a 360 MHz run read as a 403 MHz one puts its bins off the tones
    data = burst(rise_ns=5, third=0.1, frequency=LOW_HZ)
    data["fclk"][:] = pa.CARRIER_HZ
    assert pa.figures(data)["h3_dbc"] != pytest.approx(-20.0, abs=1.0)


def test_gate_pulse_is_half_the_clock_period():
    result = pa.figures(burst(rise_ns=5, t_on=2 / LOW_HZ, frequency=LOW_HZ))
    assert result["gate_min_ps"] == pytest.approx(0.5e12 / LOW_HZ, abs=5)


def test_wake_lags_by_half_the_clock_period():
    tau = 20.0
    expected = -tau * np.log(1 - 10 ** -0.05) + 0.5e9 / LOW_HZ
    assert pa.figures(burst(rise_ns=tau, frequency=LOW_HZ))["wake_ns"] == pytest.approx(expected, abs=0.8)


def test_limit_ready_in_clock_periods():
    result = pa.figures(burst(rise_ns=5, ref_ns=20.0, drv_on_ns=60.0, frequency=LOW_HZ))
    assert result["ontime_ready_ns"] == pytest.approx(40.0, abs=2e9 / LOW_HZ)


def test_missing_clock_frequency_fails():
    data = burst(rise_ns=5)
    del data["fclk"]
    with pytest.raises(MeasureError, match="fclk"):
        pa.figures(data)


def test_clock_frequency_must_be_one_value_near_the_carrier():
    data = burst(rise_ns=5)
    data["fclk"][-1] = 380e6
    with pytest.raises(MeasureError, match="fclk"):
        pa.figures(data)
    with pytest.raises(MeasureError, match="carrier"):
        pa.figures(burst(rise_ns=5, frequency=100e6))


def test_run_file_at_another_frequency(tmp_path):
    write_waves(tmp_path / "pa.txt", burst(rise_ns=5, frequency=LOW_HZ))
    result = run_main("measure.pa", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["pout_dbm"]) == pytest.approx(10.0, abs=0.01)


def test_garbled_clock_column_fails(tmp_path):
    write_waves(tmp_path / "pa.txt", burst(rise_ns=5, frequency=LOW_HZ))
    lines = (tmp_path / "pa.txt").read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 3)[0] + " x 0 0"
    (tmp_path / "pa.txt").write_text("\n".join(lines) + "\n")
    result = run_main("measure.pa", tmp_path)
    assert result.returncode == 1
    assert "unreadable" in result.stderr


# PHASE STEP
def test_wake_ends_at_the_phase_step():
    # the output dips 3 dB for 5 ns after a step at 76 ns, before the steady window; the wake is
    # still the exponential's
    tau = 20.0
    step_at = 30.5 * PERIOD
    data = burst(rise_ns=tau, step_deg=180.0, step_at=step_at)
    dip = (data["time"] > step_at) & (data["time"] < step_at + 5e-9)
    data["vout"] = np.where(dip, data["vout"] / np.sqrt(2), data["vout"])
    expected = -tau * np.log(1 - 10 ** -0.05) + 0.5e9 * PERIOD
    assert pa.figures(data)["wake_ns"] == pytest.approx(expected, abs=0.8)


def test_limit_that_ends_the_stepped_phase_is_not_a_cut():
    # a 180 degree step at a falling crossing of ckp holds it high for a whole period, and the
    # limit ends that phase
    step_at = 40.5 * PERIOD
    data = burst(rise_ns=5, step_deg=180.0, step_at=step_at)
    time = data["time"]
    data["limp"] = np.where((time > step_at + 0.2 * PERIOD) & (time < step_at + 0.4 * PERIOD), 0.0, 1.2)
    assert pa.figures(data)["lim_high_min"] == pytest.approx(1.0)
    data["limp"] = np.where((time > step_at + 5.2 * PERIOD) & (time < step_at + 5.3 * PERIOD), 0.0, 1.2)
    assert pa.figures(data)["lim_high_min"] < 0.5


def test_phase_step_outside_the_burst_fails():
    with pytest.raises(MeasureError, match="phase step"):
        pa.figures(burst(rise_ns=5, step_deg=90.0, step_at=220e-9))


def test_missing_phase_step_column_fails():
    data = burst(rise_ns=5)
    del data["tstep"]
    with pytest.raises(MeasureError, match="tstep"):
        pa.figures(data)
