#!/usr/bin/env python3
"""Preamplifier time constant figures"""

import os
import sys
from pathlib import Path

import numpy as np

from vinprim.analysis.waves import load_columns

COLUMNS = ("time", "v(inp)", "v(inn)", "v(xdut.outp)", "v(xdut.outn)")
FILE_NAME = "preamp.txt"

# Settled levels are the means over these spans before the step and at the end of the record
BEFORE = (200e-12, 10e-12)
TAIL = 200e-12
# The tail must hold still within this fraction of the output's change
SETTLED = 0.002
# Fit the remaining fraction of the change while it falls from FIRST to LAST
FIRST = 0.6
LAST = 0.05
MIN_POINTS = 8


class BenchError(Exception):
    pass


def load(path: Path) -> dict[str, np.ndarray]:
    return load_columns(path, COLUMNS, BenchError)


def evaluate(waves: dict[str, np.ndarray]) -> dict:
    """Time constant and gain of outp - outn after the input step."""
    time = waves["time"]
    split_in = waves["v(inp)"] - waves["v(inn)"]
    split_out = waves["v(xdut.outp)"] - waves["v(xdut.outn)"]

    # Find the step at the middle of the input's change
    middle = (split_in[0] + split_in[-1]) / 2
    above = split_in > middle
    crossed = np.nonzero(above[:-1] != above[1:])[0]
    if crossed.size != 1:
        raise BenchError(f"the input crosses its midpoint {crossed.size} times, expected once")
    step = float(time[crossed[0] + 1])
    change_in = float(split_in[-1] - split_in[0])
    if change_in == 0:
        raise BenchError("the input does not step")

    # Read the settled output before the step and at the end
    before = (time >= step - BEFORE[0]) & (time <= step - BEFORE[1])
    tail = time >= time[-1] - TAIL
    if before.sum() < 2 or tail.sum() < 2:
        raise BenchError("the record holds too few points before the step or at its end")
    start = float(split_out[before].mean())
    end = float(split_out[tail].mean())
    change_out = end - start
    if change_out == 0 or np.sign(change_out) != np.sign(change_in):
        raise BenchError(f"outp - outn moves {change_out * 1e3:+.3f} mV on an input step of "
                         f"{change_in * 1e3:+.3f} mV, so it does not follow the input")
    if np.ptp(split_out[tail]) > SETTLED * abs(change_out):
        raise BenchError("outp - outn has not settled by the end of the record")

    # Fit the log of the remaining fraction from FIRST down to LAST
    after = time > step
    remaining = (end - split_out[after]) / change_out
    late = time[after]
    below_first = np.nonzero(remaining <= FIRST)[0]
    if below_first.size == 0:
        raise BenchError(f"outp - outn never comes within {FIRST:.0%} of its final change")
    begin = below_first[0]
    below_last = np.nonzero(remaining[begin:] <= LAST)[0]
    if below_last.size == 0:
        raise BenchError(f"outp - outn never comes within {LAST:.0%} of its final value")
    stop = begin + below_last[0]
    window = slice(begin, stop)
    if stop - begin < MIN_POINTS or np.any(remaining[window] <= 0):
        raise BenchError(f"{stop - begin} points in the fit window, at least {MIN_POINTS} above zero needed")
    slope, _ = np.polyfit(late[window], np.log(remaining[window]), 1)
    if slope >= 0:
        raise BenchError("the remaining change does not decay")
    return {"tau": -1 / slope, "gain": change_out / change_in, "step": step}


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE_NAME
    else:
        print("preamp: no waveform file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Read and fit the run
    print(f"preamp: reading {path}", flush=True)
    try:
        result = evaluate(load(path))
    except BenchError as error:
        print(f"preamp: {error}", file=sys.stderr)
        return 1
    print(f"preamp: step at {result['step'] * 1e9:.4f} ns")
    print(f"tau_ps = {result['tau'] * 1e12:.3f}")
    print(f"gain = {result['gain']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
