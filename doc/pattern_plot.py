#!/usr/bin/env python3
"""Register file pattern plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vinprim.analysis.waves import load_columns  # noqa: E402
from vinprim.regfile.pattern import BITS, INPUT_DELAY, PATTERN, PORTS, PatternError, clock_period, reads, \
    rising_edge  # noqa: E402

LIMIT_BYTES = 200 * 1024
COLUMNS = ("clk", "sensea", "senseb") + tuple(f"{line}_{bit}" for bit in range(BITS)
                                              for line in ("bla", "bla_b", "blb", "blb_b")) \
    + tuple(f"dout{port}_{bit}" for port in PORTS for bit in range(BITS))


def words(time: np.ndarray, waves: dict, vdd: float, port: str, period: float) -> list[tuple[float, int]]:
    """The word on a port's outputs just before each rising edge, when a read's output is due."""
    found = []
    for cycle in range(len(PATTERN)):
        due = rising_edge(cycle + 1, period) - INPUT_DELAY
        if due > time[-1]:
            break
        bits = [np.interp(due, time, waves[f"dout{port}_{bit}"]) > vdd / 2 for bit in range(BITS)]
        found.append((due, sum(int(bit) << index for index, bit in enumerate(bits))))
    return found


def plot(waves: dict, period: float, column: int, title: str, target: Path) -> None:
    time = waves["time"]
    vdd = float(waves["clk"].max())
    nanoseconds = time * 1e9
    figure, axes = plt.subplots(4, 1, figsize=(9, 7.5), sharex=True, gridspec_kw={"height_ratios": [1, 1.3, 1.3, 1]})

    # Draw the clock and both sense edges
    axes[0].plot(nanoseconds, waves["clk"], color="black", label="clk")
    axes[0].plot(nanoseconds, waves["sensea"], color="tab:blue", label="sensea")
    axes[0].plot(nanoseconds, waves["senseb"], color="tab:red", linestyle="--", label="senseb")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", ncol=3, fontsize=8)

    # Draw one column's bitlines on each port
    for axis, port, colour in ((axes[1], "a", "tab:blue"), (axes[2], "b", "tab:red")):
        axis.plot(nanoseconds, waves[f"bl{port}_{column}"], color=colour, label=f"bl{port}_{column}")
        axis.plot(nanoseconds, waves[f"bl{port}_b_{column}"], color="gray", label=f"bl{port}_b_{column}")
        axis.set_ylabel("V")
        axis.legend(loc="lower right", ncol=2, fontsize=8)

    # Mark each port's read words where the outputs are due
    read_cycles = {(read.cycle, read.port) for read in reads()}
    for offset, (port, colour) in enumerate(zip(PORTS, ("tab:blue", "tab:red"))):
        for cycle, (due, word) in enumerate(words(time, waves, vdd, port, period)):
            if (cycle, port) in read_cycles:
                axes[3].text(due * 1e9, 1 - offset, f"{word:02X}", color=colour, ha="right", va="center", fontsize=8)
        axes[3].text(-0.2, 1 - offset, f"dout{port}", color=colour, ha="right", va="center", fontsize=8)
    axes[3].set_ylim(-0.6, 1.6)
    axes[3].set_yticks([])
    for cycle in range(len(PATTERN) + 1):
        for axis in axes:
            axis.axvline(rising_edge(cycle, period) * 1e9, color="lightgray", linewidth=0.5, zorder=0)
    axes[3].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plot a pattern run of the register file block.")
    parser.add_argument("record", type=Path, help="pattern.txt of a pattern run")
    parser.add_argument("target", type=Path, help="PNG to write")
    parser.add_argument("--column", type=int, default=0)
    parser.add_argument("--clock-mhz", default=None)
    parser.add_argument("--title", default="16-cycle pattern")
    args = parser.parse_args(argv)
    print(f"pattern plot: reading {args.record}", flush=True)
    try:
        if not 0 <= args.column < BITS:
            raise PatternError(f"column {args.column} is outside 0 to {BITS - 1}")
        period = clock_period(args.clock_mhz)
        raw = load_columns(args.record, ("time",) + tuple(f"v({name})" for name in COLUMNS), PatternError)
    except PatternError as error:
        print(f"pattern plot: {error}", file=sys.stderr)
        return 1
    waves = {"time": raw["time"], **{name: raw[f"v({name})"] for name in COLUMNS}}
    plot(waves, period, args.column, args.title, args.target)
    size = args.target.stat().st_size
    print(f"pattern plot: wrote {args.target}, {round(size / 1024)} kB", flush=True)
    if size > LIMIT_BYTES:
        print(f"pattern plot: {args.target} is over {LIMIT_BYTES // 1024} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
