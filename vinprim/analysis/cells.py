"""Figures printed once for each cell"""

import math
import os
import re
import sys
from pathlib import Path


class CellFigureError(ValueError):
    """A cell's figure is missing, repeated, unknown or not a number."""


def per_cell(text: str, cells: list[str], prefix: str) -> dict[str, float]:
    """Each cell's value from the measure lines 'PREFIXcell = number', in the order of cells."""
    pattern = re.compile(rf"^\s*{re.escape(prefix)}(\w+)\s*=\s*(\S+)")
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        cell, value = match.group(1).lower(), match.group(2)
        if cell not in cells:
            raise CellFigureError(f"measure for unknown cell {cell!r}")
        if cell in found:
            raise CellFigureError(f"measure for {cell} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CellFigureError(f"measure for {cell} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise CellFigureError(f"measure for {cell} is {value}")
        found[cell] = number
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise CellFigureError(f"no {prefix}CELL measure for {', '.join(missing)}")
    return {cell: found[cell] for cell in cells}


def ratio_errors(text: str, drawn: dict, low: str, high: str) -> dict[str, float]:
    """Each cell's measured high / low figure against its drawn ratio, in percent."""
    cells = list(drawn)
    lows, highs = per_cell(text, cells, low), per_cell(text, cells, high)
    errors = {}
    for cell in cells:
        if lows[cell] <= 0 or highs[cell] <= 0:
            raise CellFigureError(f"{cell}: {low}{lows[cell]} and {high}{highs[cell]} must be positive")
        errors[cell] = 100 * (highs[cell] / lows[cell] / drawn[cell].ratio - 1)
    return errors


def post(argv: list[str], label: str, figures, figure: str, log_name: str = "run.log") -> int:
    """Print a figure line for each cell from the run log in the folder given or in $SIGNOFF_DIR."""
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / log_name
    try:
        values = figures(path.read_text())
    except (OSError, CellFigureError) as error:
        print(f"{label}: {path}: {error}", file=sys.stderr)
        return 1
    for cell, value in values.items():
        print(f"{figure} = {value:.4f} ({cell})")
    return 0
