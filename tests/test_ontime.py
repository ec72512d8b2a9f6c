import numpy as np
import pytest

from measure import ontime
from measure.waves import MeasureError

PERIOD = 1 / 403e6
WINDOW = ontime.WINDOW_PERIODS * PERIOD
VDD = 1.2
STEP = 5e-12
START = 2e-9
END = 75e-9


def case(settle_at, drv_on_at, ripple=0.02, end=80e-9):
    """vr ripples once a period around 0.55 V and steps there from 0.6 V at settle_at."""
    time = np.arange(0, end, STEP)
    phase = (time / PERIOD) % 1.0
    vr = np.where(time < settle_at, 0.6, 0.55) + ripple * (phase - 0.5)
    vbn = np.full_like(time, 0.4)
    drv_on = np.where(time < drv_on_at, 0.0, VDD)
    return time, {"ontvr": (vr, 0.010), "ontvbn": (vbn, 0.005)}, drv_on


def margin(time, nodes, drv_on, **options):
    return ontime.ready_margin(time, nodes, drv_on, VDD, PERIOD, START, END, **options)


def test_margin_is_the_time_from_settling_to_drv_on():
    settle = 8 * PERIOD
    time, nodes, drv_on = case(settle, 40e-9)
    result, last = margin(time, nodes, drv_on)
    # a window that holds the step reads between the two levels, so the next one is the first
    # settled one
    settled = START + WINDOW * (np.floor((settle - START) / WINDOW) + 1)
    assert result == pytest.approx(40e-9 - settled, abs=STEP)
    assert last == "ontvr"


def test_ripple_inside_a_window_does_not_count():
    time, nodes, drv_on = case(5e-9, 40e-9, ripple=0.2)
    result, _ = margin(time, nodes, drv_on)
    assert result > 30e-9


def test_late_limit_gives_a_negative_margin():
    time, nodes, drv_on = case(50e-9, 30e-9)
    result, _ = margin(time, nodes, drv_on)
    assert result < -19e-9


def test_the_last_node_to_settle_sets_the_margin():
    time, nodes, drv_on = case(10e-9, 40e-9)
    vbn = np.where(time < 30e-9, 0.3, 0.4)
    nodes["ontvbn"] = (vbn, 0.005)
    result, last = margin(time, nodes, drv_on)
    assert last == "ontvbn"
    assert result == pytest.approx(10e-9, abs=WINDOW)


def test_last_edge_is_taken_for_a_rerun_wake():
    time, nodes, drv_on = case(45e-9, 20e-9)
    drv_on = np.where((time > 30e-9) & (time < 50e-9), 0.0, drv_on)
    first, _ = margin(time, nodes, drv_on)
    last, _ = margin(time, nodes, drv_on, edge="last")
    assert first < 0 < last
    assert last - first == pytest.approx(30e-9, abs=STEP)


def test_drv_on_that_never_rises_fails():
    time, nodes, _ = case(10e-9, 40e-9)
    with pytest.raises(MeasureError, match="drv_on"):
        margin(time, nodes, np.zeros_like(time))


def test_no_node_fails():
    time, _, drv_on = case(10e-9, 40e-9)
    with pytest.raises(MeasureError, match="no node"):
        margin(time, {}, drv_on)


def test_window_shorter_than_the_final_windows_fails():
    time, nodes, drv_on = case(10e-9, 40e-9)
    with pytest.raises(MeasureError, match="too short"):
        ontime.ready_margin(time, nodes, drv_on, VDD, PERIOD, 60e-9, 75e-9)


def test_missing_column_is_named():
    with pytest.raises(MeasureError, match="ontvbp"):
        ontime.limit_nodes({"ontvbn": np.zeros(3), "ontvr": np.zeros(3)}, "pa.txt")
