#!/usr/bin/env python3
"""Resistor ratio figures"""

import os
import sys
from pathlib import Path

from vinprim.analysis.cells import CellFigureError, per_cell
from vinprim.primitives.params import ARRAYS

LOG_NAME = "run.log"


def ratio_errors(text: str, arrays: dict) -> dict[str, float]:
    """Each array's measured R_B / R_A against its drawn ratio, in percent."""
    cells = list(arrays)
    first, second = per_cell(text, cells, "ra_"), per_cell(text, cells, "rb_")
    errors = {}
    for cell in cells:
        if first[cell] <= 0 or second[cell] <= 0:
            raise CellFigureError(f"{cell}: resistances {first[cell]} and {second[cell]} must be positive")
        errors[cell] = 100 * (second[cell] / first[cell] / arrays[cell].ratio - 1)
    return errors


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / LOG_NAME
    try:
        figures = ratio_errors(path.read_text(), ARRAYS)
    except (OSError, CellFigureError) as error:
        print(f"resistors: {path}: {error}", file=sys.stderr)
        return 1
    for cell, value in figures.items():
        print(f"ratio_error_pct = {value:.4f} ({cell})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
