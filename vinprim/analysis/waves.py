"""Waveform files"""

from pathlib import Path

import numpy as np


def load_columns(path: Path, columns: tuple[str, ...], error: type[Exception]) -> dict[str, np.ndarray]:
    """The columns of an ngspice wrdata file with vector names, each checked for its shape and values.

    Every fault raises the caller's own error class, so a bench reports it as its own.
    """
    if not path.is_file():
        raise error(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise error(f"{path}: empty waveform file")
    header = lines[0].split()
    if tuple(header) != columns:
        raise error(f"{path}: columns {' '.join(header)}, expected {' '.join(columns)}")
    if len(lines) < 3:
        raise error(f"{path}: {len(lines) - 1} data rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as problem:
        raise error(f"{path}: unreadable line ({problem})") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise error(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.isfinite(data).all():
        raise error(f"{path}: value that is not finite")
    if (np.diff(data[:, 0]) < 0).any():
        raise error(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(columns)}


def interpolate_crossing(time, signal, level, index) -> float:
    """Time at which signal passes level between samples index and index + 1."""
    first, second = signal[index], signal[index + 1]
    if second == first:
        return float(time[index + 1])
    return float(time[index] + (level - first) / (second - first) * (time[index + 1] - time[index]))


def rising_edges(time, clock, level) -> np.ndarray:
    """Every time the clock rises through level."""
    below = clock < level
    starts = np.nonzero(below[:-1] & ~below[1:])[0]
    return np.array([interpolate_crossing(time, clock, level, index) for index in starts])
