#!/usr/bin/env python3
"""Mirror ratio figures"""

import sys

from vinprim.analysis import cells
from vinprim.primitives.params import MIRRORS


def ratio_errors(text: str, mirrors: dict) -> dict[str, float]:
    """Each mirror's output over input current against its drawn ratio, in percent."""
    return cells.ratio_errors(text, mirrors, "iin_", "iout_")


def main(argv: list[str]) -> int:
    return cells.post(argv, "mirrors", lambda text: ratio_errors(text, MIRRORS), "ratio_error_pct")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
