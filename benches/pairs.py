#!/usr/bin/env python3
"""Pair offset figures"""

import sys

from vinprim.analysis import cells
from vinprim.analysis.cells import CellFigureError
from vinprim.primitives.params import SIZES

BenchError = CellFigureError


def offsets(text: str, names: list[str]) -> dict[str, float]:
    """Each cell's offset in mV from the deck's measures, in volts."""
    return {cell: volts * 1e3 for cell, volts in cells.per_cell(text, names, "vos_").items()}


def main(argv: list[str]) -> int:
    return cells.post(argv, "pairs", lambda text: offsets(text, list(SIZES)), "vos_mv")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
