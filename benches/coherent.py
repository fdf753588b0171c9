#!/usr/bin/env python3
"""Coherent-sampling bench figures"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from vinprim.analysis.waves import load_columns, rising_edges

COLUMNS = ("time", "v(clk)", "v(q)", "v(qb)", "v(vdd)", "v(inp)", "v(inn)")
WAVE_FILE = "coherent.txt"
SETUP_FILE = "coherent_setup.txt"
SETUP_KEYS = ("vos_mv", "aperture_ps", "phase_deg", "amplitude_mv", "reference_mv")
SETUP_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

WARMUP = 2
DECISIONS = 64
BIN = 31

# Every sample must lie at least this far from the threshold
LEAST_MARGIN = 2e-3

# A decision must sit within 10 % of vdd of its rail, this long before the next rising edge
RAIL = 0.1
SETTLE = 20e-12
EDGE_JITTER = 1e-12
INPUT_TOLERANCE = 0.5e-3


class BenchError(Exception):
    pass


def load_waves(path: Path) -> dict[str, np.ndarray]:
    return load_columns(path, COLUMNS, BenchError)


def load_setup(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise BenchError(f"{path}: no setup file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = SETUP_LINE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}")
        name, text = match.groups()
        if name not in SETUP_KEYS:
            raise BenchError(f"{path}:{number}: unknown entry {name}")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in SETUP_KEYS if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if values["amplitude_mv"] <= 0:
        raise BenchError(f"{path}: amplitude of {values['amplitude_mv']} mV")
    return values


def expected_samples(amplitude, reference, phase) -> np.ndarray:
    """The split at each sampling instant, with the phase in radians at the first one."""
    turns = 2 * math.pi * BIN * np.arange(DECISIONS) / DECISIONS
    return amplitude * np.sin(phase + turns) - reference


def ideal_decisions(time, difference, instants, offset) -> np.ndarray:
    """Decisions of an ideal comparator with this offset that samples at these instants."""
    samples = np.interp(instants, time, difference)
    return samples > offset


def ideal_ones(time, difference, instants, offset) -> int:
    return int(np.count_nonzero(ideal_decisions(time, difference, instants, offset)))


def least_margin(samples, offset) -> tuple[int, float]:
    """The sample nearest the threshold and its distance from it."""
    distances = np.abs(np.asarray(samples) - offset)
    index = int(np.argmin(distances))
    return index, float(distances[index])


def read_decision(q, qb, vdd) -> bool | None:
    """True for q high, False for q low, None when q and qb are not on opposite rails."""
    margin = RAIL * vdd
    if q >= vdd - margin and qb <= margin:
        return True
    if q <= margin and qb >= vdd - margin:
        return False
    return None


def evaluate(waves: dict[str, np.ndarray], setup: dict[str, float]) -> dict:
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    if vdd <= 0:
        raise BenchError(f"supply at {vdd} V")
    offset = setup["vos_mv"] * 1e-3
    aperture = setup["aperture_ps"] * 1e-12

    # Find the rising clock edges
    edges = rising_edges(time, waves["v(clk)"], vdd / 2)
    if edges.size != WARMUP + DECISIONS:
        raise BenchError(f"{edges.size} rising clock edges, expected {WARMUP + DECISIONS}")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.abs(spacing - period).max() > EDGE_JITTER:
        raise BenchError("rising clock edges are not evenly spaced")
    edges = edges[WARMUP:]
    instants = edges + aperture
    if instants[0] < time[0] or edges[-1] + period - SETTLE > time[-1]:
        raise BenchError("the waveform does not cover every sampling instant and reading")

    # Check the input against the sine that the setup describes
    difference = waves["v(inp)"] - waves["v(inn)"]
    samples = np.interp(instants, time, difference)
    expected = expected_samples(
        setup["amplitude_mv"] * 1e-3, setup["reference_mv"] * 1e-3, math.radians(setup["phase_deg"])
    )
    deviation = np.abs(samples - expected)
    if deviation.max() > INPUT_TOLERANCE:
        index = int(np.argmax(deviation))
        raise BenchError(
            f"decision {index}: input {samples[index] * 1e3:.3f} mV at the sampling instant, "
            f"expected {expected[index] * 1e3:.3f} mV"
        )

    # Keep every sample clear of the threshold
    nearest, margin = least_margin(samples, offset)
    if margin < LEAST_MARGIN:
        raise BenchError(
            f"decision {nearest}: sample {samples[nearest] * 1e3:.3f} mV lies {margin * 1e3:.3f} mV "
            f"from the threshold {offset * 1e3:.3f} mV, under {LEAST_MARGIN * 1e3:.0f} mV"
        )

    # Read q and qb late in each cycle
    decisions = []
    unresolved = []
    for index, edge in enumerate(edges):
        due = edge + period - SETTLE
        q = float(np.interp(due, time, waves["v(q)"]))
        qb = float(np.interp(due, time, waves["v(qb)"]))
        decision = read_decision(q, qb, vdd)
        if decision is None:
            unresolved.append(index)
        decisions.append(decision)
    if unresolved:
        raise BenchError(f"q and qb are not on opposite rails after decisions {unresolved}")

    ideal = ideal_decisions(time, difference, instants, offset)
    ones = sum(decisions)
    ideal_count = ideal_ones(time, difference, instants, offset)
    wrong = [index for index, decision in enumerate(decisions) if decision != ideal[index]]
    return {
        "vdd": vdd,
        "period": period,
        "nearest": nearest,
        "margin": margin,
        "ones": ones,
        "ideal_ones": ideal_count,
        "wrong": wrong,
    }


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("coherent: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Read and judge the run
    print(f"coherent: reading {folder / WAVE_FILE} and {folder / SETUP_FILE}", flush=True)
    try:
        setup = load_setup(folder / SETUP_FILE)
        result = evaluate(load_waves(folder / WAVE_FILE), setup)
    except BenchError as error:
        print(f"coherent: {error}", file=sys.stderr)
        return 1
    print(
        f"coherent: {DECISIONS} decisions at vdd {result['vdd']:.3f} V, period {result['period'] * 1e9:.3f} ns, "
        f"offset {setup['vos_mv']:.3f} mV, sampling {setup['aperture_ps']:.1f} ps after each edge"
    )
    print(f"coherent: decision {result['nearest']} lies nearest the threshold")
    if result["wrong"]:
        print(f"coherent: decisions {result['wrong']} differ from the ideal comparator")

    # Print the figures
    print(f"least_margin_mv = {result['margin'] * 1e3:.3f}")
    print(f"ones = {result['ones']}")
    print(f"ideal_ones = {result['ideal_ones']}")
    print(f"wrong_decisions = {len(result['wrong'])}")
    print(f"count_error = {abs(result['ones'] - result['ideal_ones'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
