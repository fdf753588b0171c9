#!/usr/bin/env python3
"""Mirror ratio figures"""

import os
import sys
from pathlib import Path

from vinprim.analysis.cells import CellFigureError, per_cell
from vinprim.primitives.params import MIRRORS

LOG_NAME = "run.log"


def ratio_errors(text: str, mirrors: dict) -> dict[str, float]:
    """Each mirror's output over input current against its drawn ratio, in percent."""
    cells = list(mirrors)
    inputs, outputs = per_cell(text, cells, "iin_"), per_cell(text, cells, "iout_")
    errors = {}
    for cell in cells:
        if inputs[cell] <= 0 or outputs[cell] <= 0:
            raise CellFigureError(f"{cell}: currents {inputs[cell]} and {outputs[cell]} must be positive")
        errors[cell] = 100 * (outputs[cell] / inputs[cell] / mirrors[cell].ratio - 1)
    return errors


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / LOG_NAME
    try:
        figures = ratio_errors(path.read_text(), MIRRORS)
    except (OSError, CellFigureError) as error:
        print(f"mirrors: {path}: {error}", file=sys.stderr)
        return 1
    for cell, value in figures.items():
        print(f"ratio_error_pct = {value:.4f} ({cell})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
