import numpy as np
import pytest

from measure import model, switch_fit, waves
from measure.waves import MeasureError
from tests.wavefiles import run_main

PERIOD = 1 / model.CARRIER_HZ
GATE = dict(ron=2.7, rser=2.1, von=1.2, vt=0.53, vs=0.054)
CHARGE = dict(c0=5.26e-12, c1=-0.077e-12, cx=4.96e-12, vk=0.47, vw=0.04)


# ON-RESISTANCE
def gate_sweep(params=GATE, vd=0.05):
    # the driver's transfer curve crowds the points at the top, as the block run does
    vg = params["von"] * np.sqrt(np.linspace(0, 1, 601))
    return vg, vd * switch_fit.conductance(params, vg), vd


def test_gate_fit_recovers_known_switch():
    fit = switch_fit.fit_gate(*gate_sweep())
    assert fit["ron"] == pytest.approx(2.7, rel=1e-6)
    assert fit["rser"] == pytest.approx(2.1, rel=0.01)
    assert fit["vt"] == pytest.approx(0.53, abs=0.005)
    assert fit["vs"] == pytest.approx(0.054, rel=0.02)
    assert fit["gate_fit_pct"] < 0.1


def test_gate_fit_follows_ron():
    twice = dict(GATE, ron=5.4, rser=4.2)
    assert switch_fit.fit_gate(*gate_sweep(twice))["ron"] == pytest.approx(5.4, rel=1e-6)


def test_gate_sweep_reversed_gives_the_same_fit():
    vg, current, vd = gate_sweep()
    forward = switch_fit.fit_gate(vg, current, vd)
    backward = switch_fit.fit_gate(vg[::-1], current[::-1], vd)
    assert backward["vt"] == pytest.approx(forward["vt"], abs=1e-6)


def test_gate_sweep_that_never_turns_on_fails():
    vg, current, vd = gate_sweep()
    with pytest.raises(MeasureError):
        switch_fit.fit_gate(vg * 0.2, current * 0, vd)


def test_gate_curve_the_model_cannot_follow_fails():
    vg, current, vd = gate_sweep()
    bent = current * np.where(vg > 0.8, 0.7, 1.0)
    with pytest.raises(MeasureError):
        switch_fit.fit_gate(vg, bent, vd)


# SATURATION
SATURATION = dict(isat=0.032, lam=0.25, kq=26.0, vq=0.86, wq=0.15)


def saturation_sweeps(params=SATURATION):
    full = dict(GATE, **params)
    vd = np.arange(0, 1.0001, 0.01)
    vg = GATE["von"] * np.sqrt(np.linspace(0, 1, 541))
    return (vd, switch_fit.drain_current(full, GATE["von"], vd),
            vg, switch_fit.drain_current(full, vg, 1.0), 1.0)


def test_saturation_fit_recovers_known_switch():
    fit = switch_fit.fit_saturation(GATE, *saturation_sweeps())
    assert fit["isat"] == pytest.approx(0.032, rel=0.02)
    assert fit["lam"] == pytest.approx(0.25, rel=0.05)
    model_current = switch_fit.drain_current(dict(GATE, **fit), np.array([0.6, 0.8]), 1.0)
    known = switch_fit.drain_current(dict(GATE, **SATURATION), np.array([0.6, 0.8]), 1.0)
    assert model_current == pytest.approx(known, rel=0.02)
    assert fit["saturation_fit_pct"] < 0.5


def test_saturation_limit_follows_the_cascode():
    twice = dict(SATURATION, isat=0.064)
    assert switch_fit.fit_saturation(GATE, *saturation_sweeps(twice))["isat"] == pytest.approx(0.064, rel=0.03)


def test_drain_sweep_that_never_saturates_fails():
    vd, current, vg, current_vg, vsat = saturation_sweeps()
    with pytest.raises(MeasureError):
        switch_fit.fit_saturation(GATE, vd[:20], current[:20], vg, current_vg, vsat)


# DRAIN CHARGE
DRAIN = dict(CHARGE, r0=1.1, rx=34.0)


def charge_sweep(params=DRAIN, top=2.8):
    v = np.arange(0, top + 1e-9, 0.05)
    y = switch_fit.admittance(params, v)
    return v, y.imag / (2 * np.pi * switch_fit.CARRIER_HZ), y.real


def test_charge_fit_recovers_known_curve():
    fit = switch_fit.fit_drain(*charge_sweep())
    for key in ("c0", "cx"):
        assert fit[key] == pytest.approx(DRAIN[key], rel=0.01)
    assert fit["vk"] == pytest.approx(0.47, abs=0.005)
    assert fit["vw"] == pytest.approx(0.04, rel=0.03)
    assert fit["r0"] == pytest.approx(1.1, rel=0.05)
    assert fit["rx"] == pytest.approx(34.0, rel=0.05)
    assert fit["charge_fit_pct"] < 0.05


def test_capacitance_halved_is_seen():
    v, c, g = charge_sweep()
    assert switch_fit.fit_drain(v, c / 2, g / 4)["c0"] == pytest.approx(DRAIN["c0"] / 2, rel=0.01)


def test_charge_sweep_not_from_zero_fails():
    v, c, g = charge_sweep()
    with pytest.raises(MeasureError):
        switch_fit.fit_drain(v + 0.5, c, g)


def test_negative_capacitance_fails():
    v, c, g = charge_sweep()
    with pytest.raises(MeasureError):
        switch_fit.fit_drain(v, -c, g)


# GATE TIMING
def trapezoid(time, delay, rise, fall, width, high=1.2):
    phase = (time - delay) % PERIOD
    return high * np.clip(np.minimum(phase / rise, (rise + width + fall - phase) / fall), 0, 1)


def test_gate_pulse_recovers_trapezoid():
    time = np.arange(0, 60e-9, 1e-12)
    gate = trapezoid(time, 0.7e-9, 80e-12, 40e-12, 1.0e-9)
    pulse = switch_fit.gate_pulse(time, gate, PERIOD, 20e-9, 16)
    assert pulse["high"] == pytest.approx(1.2, abs=1e-3)
    assert pulse["rise"] == pytest.approx(80e-12, rel=0.02)
    assert pulse["fall"] == pytest.approx(40e-12, rel=0.02)
    assert pulse["width"] == pytest.approx(1.0e-9, rel=0.01)
    assert (pulse["delay"] - (0.7e-9 - 20e-9)) % PERIOD == pytest.approx(0, abs=2e-12)


def test_flat_gate_fails():
    time = np.arange(0, 60e-9, 1e-12)
    with pytest.raises(MeasureError):
        switch_fit.gate_pulse(time, np.full_like(time, 0.1), PERIOD, 20e-9, 16)


# POWER
def test_steady_power_of_a_sine():
    time = np.arange(0, 60e-9, 1e-12)
    vout = 2.0 * np.sin(2 * np.pi * time / PERIOD)
    power, start = switch_fit.steady_power(time, vout, 50.0, PERIOD, 16, 59e-9)
    assert power == pytest.approx(2.0 ** 2 / 2 / 50, rel=1e-3)
    assert start == pytest.approx(59e-9 - 16 * PERIOD)


def test_growing_output_is_not_steady():
    time = np.arange(0, 60e-9, 1e-12)
    vout = (1 + time / 60e-9) * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(MeasureError):
        switch_fit.steady_power(time, vout, 50.0, PERIOD, 16, 59e-9)


# RUNNER
def test_extracted_core_nodes_are_flattened():
    deck = "vs2p s2 xcore.xdrvp.s2 0\nsave xcore.gp"
    extracted = ".subckt core inp inn drv_en_p drv_en_n dp dn vdrv vss\nX1 dp vss cap_cmim\n.ends core\n"
    schematic = ".subckt core inp inn drv_en_p drv_en_n dp dn vdrv vss\nxdrvp inp drv_en_p gp vdrv vss drv\n.ends core\n"
    assert model.flat_core_nodes(deck, extracted) == "vs2p s2 xcore.xdrvp_s2 0\nsave xcore.gp"
    assert model.flat_core_nodes(deck, schematic) == deck
    with pytest.raises(MeasureError):
        model.flat_core_nodes(deck, "* no core\n")


def test_missing_gate_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.load(str(tmp_path / "gate.txt"), scale="v-sweep")


def test_garbled_charge_run_fails(tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text("vdrain cdp cdn\n0 1e-11 1e-11\n0.05 garbled 1e-11\n")
    with pytest.raises(MeasureError):
        waves.load(str(path), scale="vdrain")


def test_bench_without_its_environment_fails(tmp_path):
    done = run_main("measure.model", tmp_path)
    assert done.returncode != 0
    assert "pout_err_db" not in done.stdout
