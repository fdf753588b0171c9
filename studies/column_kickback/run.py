#!/usr/bin/env python3
"""Comparator kickback on the column's extracted bitlines"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from vinprim.analysis.waves import load_columns  # noqa: E402
from vinprim.regfile.pattern import PERIOD, PatternError, crossing_up, reads, rising_edge  # noqa: E402

CORNERS = ("tt_1v80_27", "ss_1v60_125", "ff_1v95_n40")
PROBES = ("clk", "sensea", "senseb", "bla_0", "bla_b_0", "blb_0", "blb_b_0",
          "xdut.xcomparator_a_outp", "xdut.xcomparator_a_outn", "xdut.xcomparator_b_outp", "xdut.xcomparator_b_outn")
# The latch has decided once its outputs are this far apart, and a kick has arrived once it
# has moved the split this far
DECIDED = 0.3
ARRIVED = 0.01
WINDOW = 3e-9


class StudyError(RuntimeError):
    pass


def variant(run_deck: str, quiet: bool) -> str:
    """The bench's deck with the comparator outputs recorded, and with both sense edges held low when quiet."""
    deck = re.sub(r"^wrdata column\.txt .*$", "wrdata kick.txt " + " ".join(f"v({name})" for name in PROBES),
                  run_deck, count=1, flags=re.M)
    if "wrdata kick.txt" not in deck:
        raise StudyError("the bench deck writes no column.txt to replace")
    if quiet:
        for port in "ab":
            deck, count = re.subn(rf"^(xchain_{port}) clk ", r"\1 0 ", deck, count=1, flags=re.M)
            if count != 1:
                raise StudyError(f"the bench deck has no delay chain xchain_{port} on clk")
    return deck


def simulate(folder: Path, deck: str, spiceinit: Path, cells: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells.read_text())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(spiceinit.parent)})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited {result.returncode} in {folder}")
    return folder / "kick.txt"


def kicks(live_path: Path, quiet_path: Path) -> list[dict]:
    """For each read, the largest change that the comparator adds to its split, and when, against its decision."""
    columns = ("time",) + tuple(f"v({name})" for name in PROBES)
    live = load_columns(live_path, columns, StudyError)
    quiet = load_columns(quiet_path, columns, StudyError)
    vdd = float(live["v(clk)"].max())
    found = []
    for read in reads():
        port = read.port
        start = rising_edge(read.cycle)
        sense = crossing_up(live["time"], live[f"v(sense{port})"], vdd / 2, start, start + PERIOD / 2)
        window = (live["time"] >= sense) & (live["time"] <= sense + WINDOW)
        split_live = live[f"v(bl{port}_0)"] - live[f"v(bl{port}_b_0)"]
        split_quiet = np.interp(live["time"], quiet["time"], quiet[f"v(bl{port}_0)"] - quiet[f"v(bl{port}_b_0)"])
        kick = split_live - split_quiet
        before = float(np.interp(sense, live["time"], kick))
        moved = np.abs(kick[window] - before)
        peak = int(np.argmax(moved))
        latch = np.abs(live[f"v(xdut.xcomparator_{port}_outp)"] - live[f"v(xdut.xcomparator_{port}_outn)"])
        decided = np.nonzero(window & (latch >= DECIDED))[0]
        if decided.size == 0:
            raise StudyError(f"cycle {read.cycle} port {port}: the latch never splits by {DECIDED} V")
        arrived = np.nonzero(moved >= ARRIVED)[0]
        found.append({"cycle": read.cycle, "port": port, "kick_mv": float(moved[peak]) * 1e3,
                      "peak_ps": float(live["time"][window][peak] - sense) * 1e12,
                      "arrived_ps": float(live["time"][window][arrived[0]] - sense) * 1e12 if arrived.size else None,
                      "decided_ps": float(live["time"][decided[0]] - sense) * 1e12})
    return found


def corner_run(out: Path, corner: str) -> tuple[str, list[dict]]:
    run = out / "sim" / "spec" / "column" / corner
    spiceinit = out / "sim" / "spice" / ".spiceinit"
    deck = (run / "run.sp").read_text()
    live = simulate(out / corner / "live", variant(deck, False), spiceinit, run / "cells.spice")
    quiet = simulate(out / corner / "quiet", variant(deck, True), spiceinit, run / "cells.spice")
    return corner, kicks(live, quiet)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Measure the comparators' kickback on the column's bitlines.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "column_kickback")
    parser.add_argument("-j", type=int, default=2, help="runs at a time, one thread each")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    command = ["signoff", "sim", "signoff/regfile.toml", "column", "--corner", ",".join(CORNERS), "-j", str(args.j),
               "--out", str(out / "sim")]
    print("column kickback: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        print(f"column kickback: FAIL signoff sim exited {result.returncode}", flush=True)
        return 1
    try:
        with concurrent.futures.ProcessPoolExecutor(args.j) as pool:
            outcome = dict(pool.map(corner_run, [out] * len(CORNERS), CORNERS))
    except (StudyError, PatternError, OSError) as error:
        print(f"column kickback: FAIL {error}", flush=True)
        return 1
    for corner in CORNERS:
        rows = outcome[corner]
        worst = max(rows, key=lambda row: row["kick_mv"])
        arrivals = [row["arrived_ps"] for row in rows if row["arrived_ps"] is not None]
        print(f"column kickback: {corner}: largest {worst['kick_mv']:.2f} mV (cycle {worst['cycle']}, port "
              f"{worst['port']}), {worst['peak_ps']:.0f} ps after the sense edge; the latch decided "
              f"{min(row['decided_ps'] for row in rows):.0f} to {max(row['decided_ps'] for row in rows):.0f} ps "
              f"after it, the kick passed {ARRIVED * 1e3:.0f} mV {min(arrivals):.0f} to {max(arrivals):.0f} ps "
              f"after it, and it peaked {min(row['peak_ps'] for row in rows):.0f} to "
              f"{max(row['peak_ps'] for row in rows):.0f} ps after it", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
