"""Kickback hand calculation"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vinprim.analysis import crosscheck
from vinprim.analysis.crosscheck import CrossCheckError

# Columns that the kickback study writes, after the time column
COLUMNS = ("inp", "inn", "dp", "dn", "sp", "clk")


class WaveformError(ValueError):
    """The waveform file is missing, garbled or does not hold the edge."""


def kick(gate_drain: float, drain_step: float, bitline: float, input_capacitance: float) -> float:
    """Change of the bitline split, - C_gd d(dp - dn) / (C_bitline + C_in)."""
    values = {}
    for name, value in (("C_gd_eff", gate_drain), ("drain step", drain_step),
                        ("C_bitline", bitline), ("C_in", input_capacitance)):
        values[name] = crosscheck.number(name, value)
    for name in ("C_gd_eff", "C_bitline", "C_in"):
        if values[name] <= 0:
            raise CrossCheckError(f"{name}: {values[name]!r} must be positive")
    return -values["C_gd_eff"] * values["drain step"] / (values["C_bitline"] + values["C_in"])


def compare(hand, measured, low: float = crosscheck.LOW_RATIO, high: float = crosscheck.HIGH_RATIO) -> float:
    """Return measured / hand, or raise when the signs differ or the ratio lies outside [low, high]."""
    first = crosscheck.number("hand figure", hand)
    second = crosscheck.number("measured change", measured)
    for name, value in (("hand figure", first), ("measured change", second)):
        if value == 0:
            raise CrossCheckError(f"{name}: zero has no sign")
    if (first > 0) != (second > 0):
        raise CrossCheckError(f"hand figure {first:.6g} and measured change {second:.6g} have opposite signs")
    return crosscheck.compare(abs(first), abs(second), low, high,
                              names=("hand figure", "measured change"))


@dataclass(frozen=True)
class Waveforms:
    time: np.ndarray
    inp: np.ndarray
    inn: np.ndarray
    dp: np.ndarray
    dn: np.ndarray
    sp: np.ndarray
    clk: np.ndarray

    def at(self, name: str, when: float) -> float:
        return float(np.interp(when, self.time, getattr(self, name)))


def read_waveforms(path: Path) -> Waveforms:
    """Read a wrdata file with one time column and a header naming the vectors."""
    if not path.exists():
        raise WaveformError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")

    # Check the header against the expected vectors
    header = lines[0].split()
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    names = [name.rpartition(".")[2] for name in names]
    if names != ["time", *COLUMNS]:
        raise WaveformError(f"{path}: header {' '.join(header)} does not name time, {', '.join(COLUMNS)}")

    # Read every row, and refuse a short or unreadable one
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    data = np.array(rows)
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise WaveformError(f"{path}: time does not increase")
    return Waveforms(data[:, 0], *data[:, 1:].T)


@dataclass(frozen=True)
class Edge:
    before: float
    after: float
    drain_before: float
    drain_step: float
    split_before: float
    split_change: float
    peak_split_change: float


def falling_edge(waves: Waveforms, fall: float, vdd: float, lead: float, span: float) -> Edge:
    """Drain step and split change from lead before the falling clock edge to the drain step's peak.

    The peak is the largest change of dp - dn from its value before the
    edge, searched over span after the edge.
    """
    before, stop = fall - lead, fall + span
    if waves.time[0] > before or waves.time[-1] < stop:
        raise WaveformError(f"the waveforms run from {waves.time[0]:.4g} to {waves.time[-1]:.4g} s "
                            f"and do not hold {before:.4g} to {stop:.4g} s")

    # Check that the clock is high before the edge and low after it
    if waves.at("clk", before) < 0.9 * vdd:
        raise WaveformError(f"clk is {waves.at('clk', before):.4g} V before the falling edge, not high")
    if waves.at("clk", stop) > 0.1 * vdd:
        raise WaveformError(f"clk is {waves.at('clk', stop):.4g} V after the falling edge, not low")

    # Find the peak of the drain step
    drain = waves.dp - waves.dn
    split = waves.inp - waves.inn
    drain_before = waves.at("dp", before) - waves.at("dn", before)
    split_before = waves.at("inp", before) - waves.at("inn", before)
    window = (waves.time > fall) & (waves.time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveformError(f"fewer than two time points from {fall:.4g} to {stop:.4g} s")
    index = int(np.argmax(np.abs(drain[window] - drain_before)))
    after = float(waves.time[window][index])
    changes = split[window] - split_before
    return Edge(before=before, after=after, drain_before=drain_before,
                drain_step=float(drain[window][index]) - drain_before,
                split_before=split_before, split_change=float(changes[index]),
                peak_split_change=float(changes[np.argmax(np.abs(changes))]))


def bench_kick(waves: Waveforms, start: float, stop: float) -> float:
    """The bench's vdiff, the largest magnitude of the split's change from its value at start."""
    if waves.time[0] > start or waves.time[-1] < stop:
        raise WaveformError(f"the waveforms do not hold {start:.4g} to {stop:.4g} s")
    split = waves.inp - waves.inn
    window = (waves.time >= start) & (waves.time <= stop)
    base = waves.at("inp", start) - waves.at("inn", start)
    return float(np.max(np.abs(split[window] - base)))


def ratio_or_none(hand, measured):
    """measured / hand for the summary when both are numbers, whatever the verdict."""
    try:
        first = crosscheck.number("hand", hand)
        second = crosscheck.number("measured", measured)
    except CrossCheckError:
        return None
    return second / first if first != 0 and math.isfinite(second / first) else None
