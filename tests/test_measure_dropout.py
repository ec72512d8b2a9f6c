import numpy as np
import pytest

from measure import dropout, pa
from measure.waves import MeasureError

PERIOD = 1.0 / pa.CARRIER_HZ


def clock(time, t_low, hold):
    """clk_p's source: a sine held at its trough for hold from t_low, then going on."""
    phase = 2 * np.pi * pa.CARRIER_HZ * np.where(time < t_low, time,
                                                 np.maximum(time - hold, t_low))
    return 0.6 * np.sin(phase)


def gate(time, starts, widths, level=1.3):
    values = np.zeros_like(time)
    for start, width in zip(starts, widths):
        values[(time >= start) & (time < start + width)] = level
    return values


def case(runt_ps=None, t_low=49.75 * PERIOD, hold=1.6e-9):
    time = np.arange(0, t_low + hold + 20e-9, 2e-12)
    starts = np.arange(1e-9, time[-1] - 2e-9, PERIOD)
    widths = [1.25e-9] * len(starts)
    if runt_ps is not None:
        late = int(np.searchsorted(starts, t_low + hold + 5e-9))
        widths[late] = runt_ps * 1e-12
    return {"time": time, "ckp": clock(time, t_low, hold), "gp": gate(time, starts, widths),
            "gn": gate(time, starts + 0.5 * PERIOD, [1.25e-9] * len(starts))}


def test_whole_pulses():
    assert dropout.figures(case())["gate_min_ps"] == pytest.approx(1250, abs=5)


def test_runt_after_the_dropout_is_the_figure():
    assert dropout.figures(case(runt_ps=240))["gate_min_ps"] == pytest.approx(240, abs=5)


def test_runt_before_the_dropout_is_not_counted():
    data = case()
    time = data["time"]
    data["gp"] = np.where((time > 20e-9) & (time < 20.2e-9), 1.3, data["gp"] * (time > 21e-9))
    assert dropout.figures(data)["gate_min_ps"] == pytest.approx(1250, abs=5)


def test_short_dropout_is_found():
    assert dropout.figures(case(runt_ps=240, hold=0.1e-9))["gate_min_ps"] == pytest.approx(240, abs=5)


def test_clock_without_a_dropout_fails():
    data = case(hold=0.0)
    with pytest.raises(MeasureError):
        dropout.figures(data)


def test_side_without_pulses_fails():
    data = case()
    data["gn"] = 0 * data["gn"]
    with pytest.raises(MeasureError):
        dropout.figures(data)
