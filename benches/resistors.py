#!/usr/bin/env python3
"""Resistor ratio figures"""

import sys

from vinprim.analysis import cells
from vinprim.primitives.params import ARRAYS


def ratio_errors(text: str, arrays: dict) -> dict[str, float]:
    """Each array's measured R_B / R_A against its drawn ratio, in percent."""
    return cells.ratio_errors(text, arrays, "ra_", "rb_")


def main(argv: list[str]) -> int:
    return cells.post(argv, "resistors", lambda text: ratio_errors(text, ARRAYS), "ratio_error_pct")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
