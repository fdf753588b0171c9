"""Bitcell deck on a stand-in tile"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = ROOT / "benches" / "bitcell.sp"

# Share the header and the figure reader with the other stand-in runners
sys.path.insert(0, str(HERE.parent))
import standin as shared  # noqa: E402

SPICEINIT = shared.SPICEINIT
figures = shared.figures

# Steep inverters at 0.6 and 0.7 of the supply, a light read load and a write access as
# strong as the inverters
SOUND = {"t_one": 0.6, "t_two": 0.7, "g_read": 1e-5, "g_write": 1e-3}


def run(folder: Path, cells: str = "tile.sp", vdd: float = 1.8, **params) -> dict:
    """Simulate the deck on the stand-in tile with its thresholds and conductances set."""
    values = {**SOUND, **params}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text((HERE / cells).read_text())
    title = "bitcell on a stand-in at {} V, {}".format(vdd, ", ".join(f"{k} {v:g}" for k, v in values.items()))
    (folder / "run.sp").write_text(shared.compose(DECK.read_text(), title, vdd, values))

    start = time.monotonic()
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (folder / "run.log").write_text(log)
    return {
        "seconds": time.monotonic() - start,
        "returncode": simulation.returncode,
        "figures": figures(simulation.stdout),
        "steps": [line for line in log.splitlines() if line.startswith("bitcell:")],
        "errors": re.findall(r"^\s*error.*$", log, re.IGNORECASE | re.MULTILINE),
    }


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--set", nargs=2, action="append", default=[], metavar=("NAME", "VALUE"))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bitcell_standin")
    args = parser.parse_args()
    params = {name: float(value) for name, value in args.set}
    print(f"bitcell stand-in at {args.vdd} V with {params or 'the sound values'}", flush=True)
    result = run(args.out, vdd=args.vdd, **params)
    for line in result["steps"]:
        print(f"  {line}")
    print(f"  ngspice took {result['seconds']:.2f} s and exited with {result['returncode']}")
    for name, value in result["figures"].items():
        print(f"  {name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
