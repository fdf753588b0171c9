#!/usr/bin/env python3
"""Figure of merit bench figures"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from vinprim.analysis.waves import interpolate_crossing, load_columns, rising_edges

from overdrive import WARMUP, BenchError, evaluate, schedule

PATTERN_FILE = "merit_patterns.txt"
REGEN_FILE = "merit_regen.txt"
PATTERN_COLUMNS = ("time", "v(clk)", "v(q)", "v(qb)", "v(vdd)", "v(inp)", "v(inn)", "i(vdd)")
REGEN_COLUMNS = ("time", "v(clk)", "v(inp)", "v(inn)", "v(xdut.outp)", "v(xdut.outn)")

# Input range of the metastability estimate, in volts
V_RANGE = 0.2

# Average the supply over the 32 decision cycles, from 10 ps before the first decision edge
POWER_LEAD = 10e-12
RECORD_TOLERANCE = 1e-12

# Read the gain this long before the clock starts to rise, on an input of at most SMALL_INPUT
GAIN_LEAD = 10e-12
SMALL_INPUT = 10e-3
CLOCK_START = 0.1

# Regeneration window of the regen bench, in volts of |outp - outn|
SPLIT_LOW = 0.03
SPLIT_HIGH = 0.3


def load(path: Path, columns: tuple[str, ...]) -> dict[str, np.ndarray]:
    return load_columns(path, columns, BenchError)


def average(time, values, start, stop) -> float:
    """Trapezoidal mean of values over [start, stop], interpolated at both ends."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def pattern_figures(waves: dict[str, np.ndarray]) -> dict:
    """Clock period and supply power of the run that the search kept."""
    result = evaluate(waves)
    if result["errors"]:
        raise BenchError(f"wrong or unresolved decisions {result['errors']} at the period that the search kept")
    period = result["period"]
    time = waves["time"]

    # Average the supply power over the decision cycles
    edges = rising_edges(time, waves["v(clk)"], result["vdd"] / 2)
    start = edges[WARMUP] - POWER_LEAD
    stop = start + len(schedule()) * period
    if time[-1] < stop - RECORD_TOLERANCE:
        raise BenchError(f"the record ends at {time[-1] * 1e9:.4f} ns, before the power window ends at {stop * 1e9:.4f} ns")
    power = -average(time, waves["v(vdd)"] * waves["i(vdd)"], start, min(stop, time[-1]))
    if power <= 0:
        raise BenchError(f"supply power of {power * 1e3:.4g} mW")
    return {"period": period, "power": power}


def first_crossing_up(time, signal, level, start) -> float:
    """First time after start at which signal rises through level."""
    below = signal < level
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    for index in rises:
        crossing = interpolate_crossing(time, signal, level, index)
        if crossing > start:
            return crossing
    raise BenchError(f"|outp - outn| never rises through {level * 1e3:.0f} mV after {start * 1e9:.4f} ns")


def regen_figures(waves: dict[str, np.ndarray]) -> dict:
    """Preamplifier gain, latch swing and regeneration time constant of one latch cycle."""
    time = waves["time"]
    clock = waves["v(clk)"]
    vdd = float(clock.max())
    if vdd <= 0:
        raise BenchError("the clock never rises")

    # Find the one rising edge and the falling edge after it
    rising = rising_edges(time, clock, vdd / 2)
    falling = rising_edges(time, -clock, -vdd / 2)
    if rising.size != 1:
        raise BenchError(f"{rising.size} rising clock edges in the latch cycle, expected 1")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise BenchError("the latch cycle has no falling clock edge")
    starts = rising_edges(time, clock, CLOCK_START * vdd)
    starts = starts[starts <= rising[0]]
    if starts.size == 0 or starts[-1] - GAIN_LEAD < time[0]:
        raise BenchError("the record starts too late to read the gain before the edge")
    start = float(starts[-1])

    # Read the tracking gain just before the edge
    split = waves["v(xdut.outp)"] - waves["v(xdut.outn)"]
    difference = waves["v(inp)"] - waves["v(inn)"]
    before = start - GAIN_LEAD
    input_split = float(np.interp(before, time, difference))
    output_split = float(np.interp(before, time, split))
    if input_split == 0 or abs(input_split) > SMALL_INPUT:
        raise BenchError(f"input of {input_split * 1e3:.3f} mV for the gain, expected a nonzero input within {SMALL_INPUT * 1e3:.0f} mV")
    gain = output_split / input_split
    if gain <= 0:
        raise BenchError(f"preamplifier gain of {gain:.4g}, expected outp - outn to follow inp - inn")

    # Take the swing as the largest split while latching
    latching = (time >= rising[0]) & (time <= falling[0])
    swing = float(np.abs(split[latching]).max())

    # Fit the time constant from 30 to 300 mV, as the regen bench does
    magnitude = np.abs(split)
    low = first_crossing_up(time, magnitude, SPLIT_LOW, start)
    high = first_crossing_up(time, magnitude, SPLIT_HIGH, low)
    tau = (high - low) / math.log(SPLIT_HIGH / SPLIT_LOW)
    return {"gain": gain, "swing": swing, "tau": tau}


def figure_of_merit(period, power, gain, swing, tau) -> dict:
    """F_c = f_ms / P ln(1 / P_m) with P_m = V_swing / (A_v V_range) exp(-T_c / tau_regen)."""
    for name, value in (("period", period), ("power", power), ("gain", gain), ("swing", swing), ("tau", tau)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} of {value}, expected a positive number")
    frequency = 1 / period
    probability = swing / (gain * V_RANGE) * math.exp(-(period / 2) / tau)
    if probability >= 1:
        raise BenchError(f"probability of metastability {probability:.4g}, so ln(1 / P_m) is not positive")
    merit = frequency / power * math.log(1 / probability)
    return {"fc": merit, "fms": frequency, "pm": probability}


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("merit: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Read both records and compute the figure
    print(f"merit: reading {folder / PATTERN_FILE} and {folder / REGEN_FILE}", flush=True)
    try:
        patterns = pattern_figures(load(folder / PATTERN_FILE, PATTERN_COLUMNS))
        print(f"merit: no wrong decision at the kept period of {patterns['period'] * 1e12:.2f} ps", flush=True)
        latch = regen_figures(load(folder / REGEN_FILE, REGEN_COLUMNS))
        merit = figure_of_merit(patterns["period"], patterns["power"], latch["gain"], latch["swing"], latch["tau"])
    except BenchError as error:
        print(f"merit: {error}", file=sys.stderr)
        return 1

    # Print the figure and its parts
    print(f"fc = {merit['fc']:.6g}")
    print(f"fms_ghz = {merit['fms'] * 1e-9:.6g}")
    print(f"power_mw = {patterns['power'] * 1e3:.6g}")
    print(f"pm = {merit['pm']:.6g}")
    print(f"av = {latch['gain']:.6g}")
    print(f"vswing_v = {latch['swing']:.6g}")
    print(f"merit_tau_ps = {latch['tau'] * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
