#!/usr/bin/env python3
"""Overdrive bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

from vinprim.analysis.waves import interpolate_crossing, load_columns, rising_edges

COLUMNS = ("time", "v(clk)", "v(q)", "v(qb)", "v(vdd)", "v(inp)", "v(inn)")
FILE_NAME = "overdrive.txt"

WARMUP = 2
PER_PATTERN = 8
# Large sample, then small sample, in volts
PATTERNS = ((0.200, 0.005), (0.200, -0.005), (-0.200, -0.005), (-0.200, 0.005))
SMALL = 0.05

# A decision must sit within 10 % of vdd of its rail, this long before the next rising edge
RAIL = 0.1
SETTLE = 20e-12
EDGE_JITTER = 1e-12
INPUT_TOLERANCE = 0.5e-3


class BenchError(Exception):
    pass


def load(path: Path) -> dict[str, np.ndarray]:
    return load_columns(path, COLUMNS, BenchError)


def schedule() -> list[tuple[float, bool]]:
    """Input at each decision and whether q must be 1 after it."""
    decisions = []
    for large, small in PATTERNS:
        for index in range(PER_PATTERN):
            value = large if index % 2 == 0 else small
            decisions.append((value, value > 0))
    return decisions


def crossings(time, signal, level, start, stop) -> np.ndarray:
    above = signal >= level
    changes = np.nonzero(above[:-1] != above[1:])[0]
    times = np.array([interpolate_crossing(time, signal, level, index) for index in changes])
    if times.size == 0:
        return times
    return times[(times > start) & (times <= stop)]


def resolved(q, qb, vdd, high) -> bool:
    margin = RAIL * vdd
    if high:
        return q >= vdd - margin and qb <= margin
    return q <= margin and qb >= vdd - margin


def evaluate(waves: dict[str, np.ndarray]) -> dict:
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    if vdd <= 0:
        raise BenchError(f"supply at {vdd} V")
    half = vdd / 2
    decisions = schedule()

    # Find the rising clock edges
    edges = rising_edges(time, waves["v(clk)"], half)
    if edges.size != WARMUP + len(decisions):
        raise BenchError(f"{edges.size} rising clock edges, expected {WARMUP + len(decisions)}")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.abs(spacing - period).max() > EDGE_JITTER:
        raise BenchError("rising clock edges are not evenly spaced")
    if edges[-1] + period - SETTLE > time[-1]:
        raise BenchError("the waveform ends before the last decision is due")

    difference = waves["v(inp)"] - waves["v(inn)"]
    errors = []
    delays = {}
    unmeasured = []
    for index, (value, high) in enumerate(decisions):
        edge = edges[WARMUP + index]
        due = edge + period - SETTLE

        # Check the stimulus at the sampling edge
        sampled = float(np.interp(edge, time, difference))
        if abs(sampled - value) > INPUT_TOLERANCE:
            raise BenchError(
                f"decision {index}: input {sampled * 1e3:.2f} mV at the edge, expected {value * 1e3:.0f} mV"
            )

        # Judge q and qb at the end of the cycle
        q = float(np.interp(due, time, waves["v(q)"]))
        qb = float(np.interp(due, time, waves["v(qb)"]))
        if not resolved(q, qb, vdd, high):
            errors.append(index)

        # Time the small decisions that must toggle the outputs
        previous_high = decisions[index - 1][1] if index else high
        if abs(value) < SMALL and high != previous_high:
            last = []
            for name in ("v(q)", "v(qb)"):
                found = crossings(time, waves[name], half, edge, due)
                if found.size:
                    last.append(found[-1])
            if len(last) == 2:
                delays[index] = max(last) - edge
            else:
                unmeasured.append(index)

    return {"vdd": vdd, "period": period, "errors": errors, "delays": delays, "unmeasured": unmeasured}


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE_NAME
    else:
        print("overdrive: no waveform file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Read and judge the run
    print(f"overdrive: reading {path}", flush=True)
    try:
        result = evaluate(load(path))
    except BenchError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1
    print(f"overdrive: {len(schedule())} decisions at vdd {result['vdd']:.3f} V, period {result['period'] * 1e9:.3f} ns")

    # Print the figures
    if result["errors"]:
        print(f"overdrive: wrong or unresolved decisions {result['errors']}")
    print(f"errors = {len(result['errors'])}")

    # Leave tcq_ps out when a toggle is missing, so that signoff reports the row as not
    # measured. A non-zero exit would void errors and supply_ma of the same run as well.
    if result["unmeasured"]:
        print(
            f"overdrive: q or qb never crossed vdd/2 on toggling decisions {result['unmeasured']}, so tcq_ps is undecided",
            file=sys.stderr,
        )
        return 0
    worst = max(result["delays"], key=result["delays"].get)
    print(f"overdrive: worst clock-to-q on decision {worst}")
    print(f"tcq_ps = {result['delays'][worst] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
