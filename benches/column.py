#!/usr/bin/env python3
"""Column pattern figures"""

import os
import sys
from pathlib import Path

from vinprim.analysis.waves import load_columns
from vinprim.regfile.pattern import PatternError, judge

FILE_NAME = "column.txt"
LINES = ("clk", "sensea", "senseb", "bla_0", "bla_b_0", "blb_0", "blb_b_0", "douta_0", "doutb_0")
COLUMNS = ("time",) + tuple(f"v({name})" for name in LINES)

# Preamplifier time constant of the extracted comparator at each corner, from the preamp
# bench (signoff sim signoff/comparator.toml preamp on commit 6832d9b, and on
# signoff/crossings.toml for the two skewed corners)
PREAMP_TAU_PS = {
    "tt_1v80_27": 103.9,
    "ss_1v60_125": 136.2,
    "ss_1v60_n40": 136.9,
    "ff_1v95_n40": 77.5,
    "ff_1v95_125": 86.4,
    "sf_1v95_125": 103.3,
    "fs_1v60_125": 116.6,
}


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    corner = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_CORNER", "")
    path = folder / FILE_NAME
    print(f"column: reading {path} at {corner or 'no corner'}", flush=True)
    if not corner:
        print("column: no corner given and SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    # Strip the suffixes that signoff adds to a corner's run name, such as _vdd_1.4
    base = next((name for name in PREAMP_TAU_PS if corner == name or corner.startswith(name + "_")), None)
    if base is None:
        print(f"column: no preamplifier time constant for {corner}", file=sys.stderr)
        return 1
    try:
        raw = load_columns(path, COLUMNS, PatternError)
        waves = {"time": raw["time"], **{name: raw[f"v({name})"] for name in LINES}}
        vdd = float(raw["v(clk)"].max())
        result = judge(waves, vdd, PREAMP_TAU_PS[base] * 1e-12, [0])
    except PatternError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1

    # Print each read, then the figures
    for cycle, port, column, bit, split, early, output in result["details"]:
        print(f"column: cycle {cycle:2d} port {port} column {column} bit {bit}: split {split * 1e3:8.2f} mV, "
              f"early {early * 1e3:8.2f} mV, dout {output:.3f} V")
    print(f"errors = {result['errors']}")
    print(f"min_split_mv = {result['min_split'] * 1e3:.3f}")
    print(f"min_early_split_mv = {result['min_early_split'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
