"""Figures printed once for each cell"""

import math
import re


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
