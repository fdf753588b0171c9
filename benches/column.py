#!/usr/bin/env python3
"""Column pattern figures"""

import os
import sys
from pathlib import Path

from vinprim.regfile.pattern import post

FILE_NAME = "column.txt"
LINES = ("clk", "sensea", "senseb", "bla_0", "bla_b_0", "blb_0", "blb_b_0", "douta_0", "doutb_0")


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    corner = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_CORNER", "")
    return post("column", folder / FILE_NAME, corner, None, LINES, [0])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
