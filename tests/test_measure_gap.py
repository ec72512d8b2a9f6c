import numpy as np
import pytest

from measure import gap, pa
from measure.waves import MeasureError


def case(ready_back_ns=80.0, ready_fall_ns=1.0, tau_ns=10.0):
    time = np.arange(0, 300e-9, 2e-12)
    t_gap, t_back = 100e-9, 130e-9
    enable = np.where((time > 5e-9) & ((time < t_gap) | (time > t_back)), 1.2, 0.0)
    envelope = np.where(time > t_back, 1 - np.exp(-(time - t_back) / (tau_ns * 1e-9)),
                        np.where((time > 5e-9) & (time < t_gap), 1.0, 0.0))
    ready = np.where(((time > 60e-9) & (time < t_gap + ready_fall_ns * 1e-9)) |
                     (time > t_back + ready_back_ns * 1e-9), 1.2, 0.0)
    phase = 2 * np.pi * pa.CARRIER_HZ * time
    return {"time": time, "vout": envelope * np.sin(phase), "vdp": 2.0 + 0 * time,
            "vdn": 2.5 + 0 * time, "ven": enable, "vready": ready}


def test_margin_against_a_known_settling():
    # 1 dB band entered at tau * -ln(1 - 10^-0.05), plus half a period of the sliding window
    settle = -10.0 * np.log(1 - 10 ** -0.05) + 0.5e9 / pa.CARRIER_HZ
    result = gap.figures(case(ready_back_ns=80.0))
    assert result["resettle_ns"] == pytest.approx(settle, abs=0.8)
    assert result["ready_margin_ns"] == pytest.approx(80.0 - settle, abs=0.8)
    assert result["ready_fall_ns"] == pytest.approx(1.0, abs=0.05)


def test_early_ready_is_negative():
    assert gap.figures(case(ready_back_ns=5.0))["ready_margin_ns"] < 0


def test_ready_that_never_falls_fails():
    data = case()
    data["vready"] = np.where(data["time"] > 60e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        gap.figures(data)


def test_single_enable_fails():
    data = case()
    data["ven"] = np.where(data["time"] > 5e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        gap.figures(data)
