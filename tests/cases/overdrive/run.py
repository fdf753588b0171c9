"""Overdrive deck on a stand-in cell"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = ROOT / "benches" / "overdrive.sp"
POST = ROOT / "benches" / "overdrive.py"
CELLS = ("comparator", "inverted", "stuck", "slow", "resistor")

# Share the header and the figure reader with the other stand-in runners
sys.path.insert(0, str(HERE.parent))
import standin as shared  # noqa: E402

SPICEINIT = shared.SPICEINIT
figures = shared.figures


def compose(deck: str, vdd: float) -> str:
    return shared.compose(deck, f"overdrive on a stand-in at {vdd} V", vdd)


def run(cell: str, folder: Path, vdd: float = 1.8) -> dict:
    """Simulate the deck on one stand-in and run the post script on its waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("overdrive.txt", "run.log", "post.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text((HERE / f"{cell}.sp").read_text())
    (folder / "run.sp").write_text(compose(DECK.read_text(), vdd))

    # Simulate
    start = time.monotonic()
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = simulation.stdout + simulation.stderr
    (folder / "run.log").write_text(log)
    if simulation.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{folder}: ngspice failed, see run.log")

    # Run the post script as signoff would
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run(
        [sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    (folder / "post.log").write_text(post.stdout + post.stderr)
    return {
        "seconds": seconds,
        "deck": figures(simulation.stdout),
        "post": figures(post.stdout),
        "returncode": post.returncode,
        "post_output": post.stdout + post.stderr,
    }


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="*", help=f"any of {', '.join(CELLS)}, all by default")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "overdrive_standin")
    args = parser.parse_args()
    unknown = set(args.cell) - set(CELLS)
    if unknown:
        parser.error(f"no stand-in named {', '.join(sorted(unknown))}")
    for cell in args.cell or CELLS:
        print(f"overdrive stand-in: {cell} at {args.vdd} V", flush=True)
        result = run(cell, args.out / f"{cell}_{args.vdd}", args.vdd)
        print(f"  ngspice took {result['seconds']:.2f} s")
        for name, value in {**result["deck"], **result["post"]}.items():
            print(f"  {name} = {value:g}")
        print(f"  post script exit status {result['returncode']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
