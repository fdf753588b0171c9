"""Offset deck on a stand-in cell"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = ROOT / "benches" / "offset.sp"
CELLS = ("comparator", "inverted", "slow", "coldstart", "undecided")

# Share the header and the figure reader with the other stand-in runners
sys.path.insert(0, str(HERE.parent))
import standin as shared  # noqa: E402

SPICEINIT = shared.SPICEINIT
figures = shared.figures


def compose(deck: str, vdd: float, threshold_mv: float) -> str:
    return shared.compose(deck, f"offset on a stand-in at {vdd} V, threshold {threshold_mv} mV", vdd,
                          {"threshold": threshold_mv * 1e-3})


def run(cell: str, folder: Path, threshold_mv: float, vdd: float = 1.8) -> dict:
    """Simulate the deck on one stand-in with its threshold set."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text((HERE / f"{cell}.sp").read_text())
    (folder / "run.sp").write_text(compose(DECK.read_text(), vdd, threshold_mv))

    start = time.monotonic()
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = simulation.stdout + simulation.stderr
    (folder / "run.log").write_text(log)
    return {
        "seconds": seconds,
        "returncode": simulation.returncode,
        "figures": figures(simulation.stdout),
        "steps": [line for line in log.splitlines() if line.startswith("offset:")],
        "errors": re.findall(r"^\s*error.*$", log, re.IGNORECASE | re.MULTILINE),
    }


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("threshold_mv", type=float, nargs="+")
    parser.add_argument("--cell", choices=CELLS, default="comparator")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "offset_standin")
    args = parser.parse_args()
    for threshold in args.threshold_mv:
        print(f"offset stand-in: {args.cell} at {args.vdd} V, threshold {threshold:+g} mV", flush=True)
        result = run(args.cell, args.out / f"{args.cell}_{args.vdd}_{threshold:+g}", threshold, args.vdd)
        for line in result["steps"]:
            print(f"  {line}")
        print(f"  ngspice took {result['seconds']:.2f} s and exited with {result['returncode']}")
        for name, value in result["figures"].items():
            print(f"  {name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
