"""Comparison of a hand figure with a simulated one"""

import math
import re

# Bounds on tau_bench / tau_eq5
LOW_RATIO = 0.5
HIGH_RATIO = 2.0


class CrossCheckError(ValueError):
    """A figure is missing or unreadable, or the two figures disagree."""


def number(name: str, value) -> float:
    """The value as a finite float, or raise naming the figure."""
    if value is None:
        raise CrossCheckError(f"{name}: missing")
    if isinstance(value, bool):
        raise CrossCheckError(f"{name}: {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise CrossCheckError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise CrossCheckError(f"{name}: {value!r} is not finite")
    return result


def compare(tau_eq5, tau_bench, low: float = LOW_RATIO, high: float = HIGH_RATIO,
            names: tuple[str, str] = ("tau_eq5", "tau_bench")) -> float:
    """Return tau_bench / tau_eq5, or raise when it lies outside [low, high].

    names labels the two figures in the messages, the reference first.
    """
    eq5 = number(names[0], tau_eq5)
    bench = number(names[1], tau_bench)
    for name, value in zip(names, (eq5, bench)):
        if value <= 0:
            raise CrossCheckError(f"{name}: {value!r} must be positive")
    ratio = bench / eq5
    if not low <= ratio <= high:
        raise CrossCheckError(f"{names[1]} / {names[0]} = {ratio:.4g} lies outside {low} to {high}")
    return ratio


def agree(name: str, first, second, tolerance: float) -> float:
    """Return the relative difference of two figures, or raise when it is above the tolerance.

    The difference is taken over the larger magnitude, so the order of the
    two figures does not matter.
    """
    a = number(f"{name} (first)", first)
    b = number(f"{name} (second)", second)
    scale = max(abs(a), abs(b))
    if scale == 0:
        raise CrossCheckError(f"{name}: both figures are zero")
    difference = abs(a - b) / scale
    if difference > tolerance:
        raise CrossCheckError(f"{name}: {a:.6g} and {b:.6g} differ by {100 * difference:.2f} percent, "
                              f"more than {100 * tolerance:g}")
    return difference


_ECHO = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_echoed(text: str, names) -> dict[str, float]:
    """Read the "name = number" lines that a deck echoed, for every name asked for."""
    found: dict[str, str] = {}
    for line in text.splitlines():
        match = _ECHO.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found and found[name] != value:
            raise CrossCheckError(f"{name}: printed twice, as {found[name]} and {value}")
        found[name] = value
    return {name: number(name, found.get(name)) for name in names}


def read_bench_figure(text: str, bench: str, corner: str, figure: str) -> float:
    """Read one figure from the line that `signoff sim` prints for a bench at a corner."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise CrossCheckError(f"{bench} at {corner}: no result line in the output")
    values = []
    for line in lines:
        for item in line[len(prefix):].split(","):
            key, equals, value = item.strip().partition("=")
            if equals and key.strip() == figure:
                values.append(value.strip())
    if not values:
        raise CrossCheckError(f"{bench} at {corner}: no {figure} in the result line: {lines[0][:200]}")
    if len(values) != 1:
        raise CrossCheckError(f"{bench} at {corner}: {figure} printed {len(values)} times, once expected")
    return number(f"{bench}.{figure}", values[0])
