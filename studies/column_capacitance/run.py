#!/usr/bin/env python3
"""Bitline capacitance of the extracted column"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

LINES = ("bla", "bla_b", "blb", "blb_b")
FREQUENCY = 1e8
# The specification's range for a whole bitline with its devices
LEAST, MOST = 25e-15, 60e-15

BODY = """\
vdd vdd 0 {{vdd}}
vss vss 0 0
* Precharge off, no wordline, no write, both comparators tracking, every line held at vdd
* through 1 Gohm so the operating point is defined
vclk clk 0 {{vdd}}
vlow low 0 0
{holds}
xdut bla bla_b blb blb_b {wordlines} clk clk low low low low low low douta doutb vdd vss regfile_column
iac 0 {line} dc 0 ac 1

.control
ac lin 3 {low:g} {high:g}
let y = 1 / v({line})
wrdata admittance.txt real(y) imag(y)
.endc
"""


class StudyError(RuntimeError):
    pass


def deck(header: str, line: str) -> str:
    holds = "\n".join(f"rhold_{name} {name} vdd 1g" for name in LINES)
    wordlines = " ".join(["low"] * 16)
    return header + BODY.format(holds=holds, wordlines=wordlines, line=line, low=FREQUENCY / 2, high=FREQUENCY * 1.5)


def capacitance(path: Path) -> float:
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < 4:
        raise StudyError(f"{path}: {data.shape} is not a sweep of the admittance")
    frequency, susceptance = data[1, 0], data[1, 3]
    return susceptance / (2 * math.pi * frequency)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Capacitance of each bitline of the extracted column, devices included.")
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "column_capacitance")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    command = ["signoff", "sim", "signoff/regfile.toml", "column", "--corner", args.corner, "-j", "1",
               "--out", str(out / "sim")]
    print("column capacitance: " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT, capture_output=True, text=True).returncode != 0:
        print("column capacitance: FAIL signoff sim failed", flush=True)
        return 1
    run = out / "sim" / "spec" / "column" / args.corner
    text = (run / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in text:
        print("column capacitance: FAIL the run deck includes no cells.spice", flush=True)
        return 1
    header = "\n".join(text[:text.index(".include cells.spice") + 1]) + "\n"
    values, wrong = {}, 0
    for line in LINES:
        folder = out / line
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text((run / "cells.spice").read_text())
        (folder / "run.sp").write_text(deck(header, line) + ".end\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "HOME": str(out / "sim" / "spice")})
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
            print(f"column capacitance: FAIL ngspice on {line}", flush=True)
            return 1
        values[line] = capacitance(folder / "admittance.txt")
        inside = LEAST <= values[line] <= MOST
        wrong += not inside
        print(f"column capacitance: {line} {values[line] * 1e15:.2f} fF at {args.corner}"
              f"{'' if inside else ', outside 25 to 60 fF'}", flush=True)
    for first, second in (("bla", "bla_b"), ("blb", "blb_b")):
        print(f"column capacitance: {second} - {first} = {(values[second] - values[first]) * 1e15:.2f} fF", flush=True)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
