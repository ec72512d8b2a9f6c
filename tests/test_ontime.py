import numpy as np
import pytest

from measure import ontime
from measure.waves import MeasureError

PERIOD = 1 / 403e6
VDD = 1.2
STEP = 5e-12


def case(settle_at, drv_on_at, final=0.8, ripple=0.02, end=80e-9):
    """r rises in a sawtooth to its final level, reached at settle_at; drv_on steps at drv_on_at."""
    time = np.arange(0, end, STEP)
    phase = (time / PERIOD) % 1.0
    # The early error is 10% of vdd - r, so the band of 2% is crossed at the step.
    level = np.where(time < settle_at, final - 0.1 * (VDD - final), final)
    r = level - ripple * phase
    drv_on = np.where(time < drv_on_at, 0.0, VDD)
    return time, r, drv_on


def margin(time, r, drv_on, **options):
    return ontime.ready_margin(time, r, drv_on, VDD, PERIOD, 2e-9, 75e-9, **options)


def test_margin_is_the_time_from_settling_to_drv_on():
    settle = 8 * PERIOD
    time, r, drv_on = case(settle, 40e-9)
    result, headroom = margin(time, r, drv_on)
    # peaks are judged a whole period at a time from the window's start, so the period that holds
    # the step is the first settled one
    settled = 2e-9 + PERIOD * np.floor((settle - 2e-9) / PERIOD)
    assert result == pytest.approx(40e-9 - settled, abs=STEP)
    assert headroom == pytest.approx(VDD - 0.8, abs=1e-3)


def test_late_reference_gives_a_negative_margin():
    time, r, drv_on = case(50e-9, 30e-9)
    result, _ = margin(time, r, drv_on)
    assert result < -19e-9


def test_later_settling_moves_the_margin_by_as_much():
    time, r, drv_on = case(10e-9, 40e-9)
    early, _ = margin(time, r, drv_on)
    time, r, drv_on = case(20e-9, 40e-9)
    late, _ = margin(time, r, drv_on)
    assert early - late == pytest.approx(10e-9, abs=PERIOD)


def test_last_edge_is_taken_for_a_rerun_wake():
    time, r, drv_on = case(45e-9, 20e-9)
    drv_on = np.where((time > 30e-9) & (time < 50e-9), 0.0, drv_on)
    first, _ = margin(time, r, drv_on)
    last, _ = margin(time, r, drv_on, edge="last")
    assert first < 0 < last
    assert last - first == pytest.approx(30e-9, abs=STEP)


def test_drv_on_that_never_rises_fails():
    time, r, _ = case(10e-9, 40e-9)
    with pytest.raises(MeasureError, match="drv_on"):
        margin(time, r, np.zeros_like(time))


def test_reference_at_vdd_fails():
    time, r, drv_on = case(10e-9, 40e-9, final=VDD, ripple=0.0)
    with pytest.raises(MeasureError, match="at or above vdd"):
        margin(time, r, drv_on)


def test_window_shorter_than_the_final_cycles_fails():
    time, r, drv_on = case(10e-9, 40e-9)
    with pytest.raises(MeasureError, match="too short"):
        ontime.ready_margin(time, r, drv_on, VDD, PERIOD, 60e-9, 75e-9)
