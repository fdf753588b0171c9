"""Exponential growth fits"""

import numpy as np

# Least points a fit window must hold
MIN_POINTS = 8


class FitError(ValueError):
    """The record cannot give a growth rate."""


def _arrays(time, values) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise FitError("time, values: need two one-dimensional arrays of one length")
    if time.size < MIN_POINTS:
        raise FitError(f"time, values: {time.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise FitError("time, values: the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("time: the record's time does not rise")
    return time, values


def log_slope(time, values) -> float:
    """Least-squares slope of ln|values| against time, over the whole record given."""
    time, values = _arrays(time, values)
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise FitError("values: a zero cannot be fitted on a log scale")
    slope, _ = np.polyfit(time, np.log(magnitude), 1)
    if slope <= 0:
        raise FitError(f"values: the magnitude does not grow (slope {slope:.3g} per second)")
    return float(slope)


def growth_between(time, values, low: float, high: float) -> float:
    """Growth rate while |values| climbs from low to high for the first time."""
    time, values = _arrays(time, values)
    if not 0 < low < high:
        raise FitError(f"low, high: need 0 < low < high, got {low} and {high}")
    magnitude = np.abs(values)
    above = np.nonzero(magnitude >= high)[0]
    if above.size == 0:
        raise FitError(f"values: the magnitude never reaches {high}")
    end = above[0]
    below = np.nonzero(magnitude[:end] < low)[0]
    if below.size == 0:
        raise FitError(f"values: the magnitude starts above {low}")
    start = below[-1] + 1
    window = slice(start, end + 1)
    if end + 1 - start < MIN_POINTS:
        raise FitError(f"values: {end + 1 - start} points between {low} and {high}, at least {MIN_POINTS} needed")
    return log_slope(time[window], values[window])


def settled_growth(time, values, tail: float = 0.5, tolerance: float = 0.005) -> float:
    """Growth rate over the last part of a record, once a decaying root has died out.

    The window is the last `tail` of the record's time. Its two halves are
    fitted apart, and a difference above `tolerance` means the slope is
    still moving, which raises rather than returning a figure.
    """
    time, values = _arrays(time, values)
    if not 0 < tail <= 1:
        raise FitError(f"tail: {tail} must lie in (0, 1]")
    begin = time[-1] - tail * (time[-1] - time[0])
    window = time >= begin
    if window.sum() < 2 * MIN_POINTS:
        raise FitError(f"time: {window.sum()} points in the fit window, at least {2 * MIN_POINTS} needed")
    index = np.nonzero(window)[0]
    middle = index[len(index) // 2]
    early = log_slope(time[index[0]:middle + 1], values[index[0]:middle + 1])
    late = log_slope(time[middle:], values[middle:])
    if abs(late - early) > tolerance * late:
        raise FitError(f"values: the slope moves by {100 * abs(late - early) / late:.2f} percent across the "
                       "window, so the decaying root has not died out")
    return log_slope(time[window], values[window])
