#!/usr/bin/env python3
"""Pair offset figures"""

import math
import os
import re
import sys
from pathlib import Path

from vinprim.primitives.params import SIZES

LOG_NAME = "run.log"
MEASURE = re.compile(r"^\s*vos_(\w+)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def offsets(text: str, cells: list[str]) -> dict[str, float]:
    """Each cell's offset in mV from the deck's measures, in volts."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        cell, value = match.group(1).lower(), match.group(2)
        if cell not in cells:
            raise BenchError(f"measure for unknown cell {cell!r}")
        if cell in found:
            raise BenchError(f"measure for {cell} printed twice")
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"measure for {cell} is not a number: {value!r}") from None
        if not math.isfinite(volts):
            raise BenchError(f"measure for {cell} is {value}")
        found[cell] = volts * 1e3
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise BenchError(f"no offset measured for {', '.join(missing)}")
    return {cell: found[cell] for cell in cells}


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / LOG_NAME
    try:
        text = path.read_text()
    except OSError as error:
        print(f"pairs: cannot read {path}: {error}", file=sys.stderr)
        return 1
    try:
        figures = offsets(text, list(SIZES))
    except BenchError as error:
        print(f"pairs: {path}: {error}", file=sys.stderr)
        return 1
    for cell, value in figures.items():
        print(f"vos_mv = {value:.4f} ({cell})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
