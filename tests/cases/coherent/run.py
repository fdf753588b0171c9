"""Coherent deck on a stand-in cell"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = ROOT / "benches" / "coherent.sp"
POST = ROOT / "benches" / "coherent.py"
CELLS = ("comparator", "falling", "inverted")

# Share the header and the figure reader with the other stand-in runners
sys.path.insert(0, str(HERE.parent))
import standin as shared  # noqa: E402

SPICEINIT = shared.SPICEINIT
figures = shared.figures


def compose(deck: str, vdd: float, threshold_mv: float, aperture_ps: float) -> str:
    return shared.compose(deck, f"coherent on a stand-in at {vdd} V, threshold {threshold_mv} mV, aperture {aperture_ps} ps",
                          vdd, {"threshold": threshold_mv * 1e-3, "aperture": aperture_ps * 1e-12})


def run(cell: str, folder: Path, threshold_mv: float, aperture_ps: float, vdd: float = 1.8, deck: str | None = None) -> dict:
    """Simulate the deck on one stand-in, and run the post script when the deck succeeds."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("coherent.txt", "coherent_setup.txt", "run.log", "post.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text((HERE / f"{cell}.sp").read_text())
    (folder / "run.sp").write_text(compose(deck or DECK.read_text(), vdd, threshold_mv, aperture_ps))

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
        "steps": [line for line in log.splitlines() if line.startswith("coherent:")],
        "errors": re.findall(r"^\s*error.*$", log, re.IGNORECASE | re.MULTILINE),
        "post": {},
        "post_returncode": None,
        "post_output": "",
    }
    if simulation.returncode != 0:
        return result

    # Run the post script as signoff would
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    result.update(post=figures(post.stdout), post_returncode=post.returncode, post_output=post.stdout + post.stderr)
    return result


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", choices=CELLS, default="comparator")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--threshold-mv", type=float, default=3.7)
    parser.add_argument("--aperture-ps", type=float, default=40.0)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "coherent_standin")
    args = parser.parse_args()

    print(
        f"coherent stand-in: {args.cell} at {args.vdd} V, threshold {args.threshold_mv:+g} mV, "
        f"aperture {args.aperture_ps:g} ps",
        flush=True,
    )
    folder = args.out / f"{args.cell}_{args.vdd}_{args.threshold_mv:+g}_{args.aperture_ps:g}"
    result = run(args.cell, folder, args.threshold_mv, args.aperture_ps, args.vdd)
    for line in result["steps"]:
        print(f"  {line}")
    print(f"  ngspice took {result['seconds']:.2f} s and exited with {result['returncode']}")
    for name, value in {**result["deck"], **result["post"]}.items():
        print(f"  {name} = {value:g}")
    if result["post_returncode"] is not None:
        print(f"  the post script exited with {result['post_returncode']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
