#!/usr/bin/env python3
"""Array resistor against its drawn squares"""

import argparse
import sys
from pathlib import Path

from vinprim.analysis.cells import CellFigureError, per_cell
from vinprim.analysis.crosscheck import CrossCheckError, agree
from vinprim.primitives.params import ARRAYS

CELL = "resistor_array_small"
TOLERANCE = 0.2
RUN_LOG = Path("build/signoff/primitives/spec/resistors/tt_1v80_27/run.log")

# The kit's res_high_po at tt: body sheet resistance and head resistance of one
# contacted square, with the width bias and the body's length extension
SHEET = 325.0
HEAD = 345.8312
WIDTH_BIAS = -0.001
HEAD_WIDTH = 0.1558
LENGTH_EXTENSION = 0.247


def hand_resistance(width: float, length: float) -> tuple[float, float]:
    """Body and both heads' resistance in ohm, from the drawn squares."""
    effective = width + WIDTH_BIAS
    body = SHEET * (length + LENGTH_EXTENSION) / effective
    heads = HEAD / (effective + HEAD_WIDTH)
    return body, heads


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare one extracted array resistor with its hand figure.")
    parser.add_argument("--log", type=Path, default=RUN_LOG, help="the resistors testbench's run log at tt")
    args = parser.parse_args(argv)
    params = ARRAYS[CELL]
    print(f"resistor value: {CELL} resistor A, {params.pattern.count('A')} segment of "
          f"{params.width} x {params.segment_length} um, at tt", flush=True)
    try:
        measured = per_cell(args.log.read_text(), list(ARRAYS), "ra_")[CELL] / params.pattern.count("A")
        body, heads = hand_resistance(params.width, params.segment_length)
        difference = agree("resistor value", body + heads, measured, TOLERANCE)
    except (OSError, CellFigureError, CrossCheckError) as error:
        print(f"resistor value: FAIL {error}", flush=True)
        return 1
    print(f"resistor value: hand {body:.1f} ohm body + {heads:.1f} ohm heads = {body + heads:.1f} ohm, "
          f"extracted {measured:.1f} ohm, difference {100 * difference:.1f} percent", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
