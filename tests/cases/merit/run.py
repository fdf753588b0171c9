"""Merit deck on a stand-in cell"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = ROOT / "benches" / "merit.sp"
POST = ROOT / "benches" / "merit.py"
CELLS = ("comparator", "fast", "slow", "stuck", "late", "inverts_large")
OUTPUTS = ("merit_patterns.txt", "merit_regen.txt", "run.log", "post.log")

# Share the header and the figure reader with the other stand-in runners
sys.path.insert(0, str(HERE.parent))
import standin as shared  # noqa: E402

SPICEINIT = shared.SPICEINIT
figures = shared.figures


def compose(deck: str, vdd: float) -> str:
    return shared.compose(deck, f"merit on a stand-in at {vdd} V", vdd)


def run(cell: str, folder: Path, vdd: float = 1.8) -> dict:
    """Simulate the deck on one stand-in and, when it succeeds, run the post script."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUTS:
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
    result = {
        "seconds": seconds,
        "returncode": simulation.returncode,
        "deck": figures(simulation.stdout),
        "steps": [line for line in log.splitlines() if line.startswith("merit:")],
        "errors": re.findall(r"^\s*error.*$", log, re.IGNORECASE | re.MULTILINE),
        "post": {},
        "post_returncode": None,
        "post_output": "",
    }
    if simulation.returncode != 0 or result["errors"]:
        return result

    # Run the post script as signoff would
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run(
        [sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    (folder / "post.log").write_text(post.stdout + post.stderr)
    result["post"] = figures(post.stdout)
    result["post_returncode"] = post.returncode
    result["post_output"] = post.stdout + post.stderr
    return result


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="*", help=f"any of {', '.join(CELLS)}, all by default")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "merit_standin")
    args = parser.parse_args()
    unknown = set(args.cell) - set(CELLS)
    if unknown:
        parser.error(f"no stand-in named {', '.join(sorted(unknown))}")
    for cell in args.cell or CELLS:
        print(f"merit stand-in: {cell} at {args.vdd} V", flush=True)
        result = run(cell, args.out / f"{cell}_{args.vdd}", args.vdd)
        for line in result["steps"]:
            print(f"  {line}")
        print(f"  ngspice took {result['seconds']:.2f} s and exited with {result['returncode']}")
        for line in result["errors"]:
            print(f"  {line.strip()}")
        for name, value in result["post"].items():
            print(f"  {name} = {value:g}")
        if result["post_returncode"] is not None:
            print(f"  post script exit status {result['post_returncode']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
