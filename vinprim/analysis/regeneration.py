"""Regeneration time constant

Equations from "A Regenerative Comparator Structure With Integrated
Inductors" (Park and Flynn), section II equation (5) for the resistive load
and section III equations (9) to (12) for a load of R in series with L.
"""

import math


def _check(capacitance: float, transconductance: float, resistance: float, inductance: float = 0.0) -> None:
    for name, value in (("capacitance", capacitance), ("transconductance", transconductance),
                        ("resistance", resistance)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} must be positive")
    if not math.isfinite(inductance) or inductance < 0:
        raise ValueError(f"inductance: {inductance!r} must not be negative")
    if transconductance * resistance <= 1:
        raise ValueError(f"transconductance, resistance: g R = {transconductance * resistance:.6g} "
                         "is not above 1, so the latch does not regenerate")


def tau_resistive(capacitance: float, transconductance: float, resistance: float) -> float:
    """Equation (5): C / (g - 1/R), in seconds for SI inputs."""
    _check(capacitance, transconductance, resistance)
    return capacitance / (transconductance - 1.0 / resistance)


def growth_roots(capacitance: float, transconductance: float, resistance: float,
                 inductance: float) -> tuple[float, float]:
    """Roots s1 > 0 and s2 < 0 of s^2 + alpha s + beta, equation (10).

    At inductance 0 only s1 exists, and s2 is returned as minus infinity.
    """
    _check(capacitance, transconductance, resistance, inductance)
    g, r, c, l = transconductance, resistance, capacitance, inductance
    # Work with alpha L and beta L^2, which stay finite as L goes to 0
    a = r - g * l / c
    b = 4.0 * (g * r - 1.0) * l / c
    root = math.sqrt(a * a + b)
    # Take the form of s1 that subtracts no nearly equal terms
    if a >= 0:
        s1 = 2.0 * (g * r - 1.0) / c / (a + root)
    else:
        s1 = (root - a) / (2.0 * l)
    s2 = -math.inf if l == 0 else -(a + root) / (2.0 * l)
    return s1, s2


def tau_inductive(capacitance: float, transconductance: float, resistance: float, inductance: float) -> float:
    """1/s1 from equation (12); equal to equation (5) at inductance 0."""
    s1, _ = growth_roots(capacitance, transconductance, resistance, inductance)
    return 1.0 / s1


def transconductance_for(tau: float, capacitance: float, resistance: float) -> float:
    """The g that equation (5) needs for a time constant tau at C and R."""
    for name, value in (("tau", tau), ("capacitance", capacitance), ("resistance", resistance)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} must be positive")
    return capacitance / tau + 1.0 / resistance
