#!/usr/bin/env python3
"""Pair offset figures"""

import os
import sys
from pathlib import Path

from vinprim.analysis.cells import CellFigureError, per_cell
from vinprim.primitives.params import SIZES

LOG_NAME = "run.log"
BenchError = CellFigureError


def offsets(text: str, cells: list[str]) -> dict[str, float]:
    """Each cell's offset in mV from the deck's measures, in volts."""
    return {cell: volts * 1e3 for cell, volts in per_cell(text, cells, "vos_").items()}


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / LOG_NAME
    try:
        figures = offsets(path.read_text(), list(SIZES))
    except (OSError, BenchError) as error:
        print(f"pairs: {path}: {error}", file=sys.stderr)
        return 1
    for cell, value in figures.items():
        print(f"vos_mv = {value:.4f} ({cell})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
