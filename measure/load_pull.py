"""The pa bench's pulled loads: benches/board.spice with lpull = 1, lphase and lvswr."""

import cmath
import math

from measure import pa

VSWR = 2.0


def reflection(phase_deg, vswr=VSWR):
    return cmath.rect((vswr - 1) / (vswr + 1), math.radians(phase_deg))


def impedance(phase_deg, vswr=VSWR, reference=pa.LOAD_OHM):
    """The load's impedance at the carrier, in ohm."""
    gamma = reflection(phase_deg, vswr)
    return reference * (1 + gamma) / (1 - gamma)


def series_part(reactance, frequency=pa.CARRIER_HZ):
    """The inductor (H) or capacitor (F) in series with the resistor, or None for a plain resistor."""
    omega = 2 * math.pi * frequency
    if abs(reactance) <= 1e-3:
        return None
    if reactance > 0:
        return "L", reactance / omega
    return "C", -1 / (omega * reactance)
