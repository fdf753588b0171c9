#!/usr/bin/env python3
"""Register file pattern figures"""

import os
import sys
from pathlib import Path

from vinprim.regfile.pattern import BITS, PORTS, post

FILE_NAME = "pattern.txt"
LINES = (("clk", "sensea", "senseb")
         + tuple(f"{line}_{bit}" for bit in range(BITS) for line in ("bla", "bla_b", "blb", "blb_b"))
         + tuple(f"dout{port}_{bit}" for port in PORTS for bit in range(BITS)))


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    corner = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_CORNER", "")
    clock_mhz = argv[3] if len(argv) > 3 else os.environ.get("SIGNOFF_CLOCK_MHZ")
    return post("pattern", folder / FILE_NAME, corner, clock_mhz, LINES, list(range(BITS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
