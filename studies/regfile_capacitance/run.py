#!/usr/bin/env python3
"""Bitline capacitance of the extracted register file"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from vinprim.regfile.block import CELLS  # noqa: E402

PARAMS = CELLS["regfile"]
FREQUENCY = 1e8
# The specification's range for a whole bitline with its devices
LEAST, MOST = 25e-15, 60e-15

# Nets inside the block that the deck holds at 0 V, so no wordline and no write driver is on while
# both port clocks are high and the precharge is off
HELD_LOW = tuple(f"{line}_{row}" for line in ("wla", "wlb") for row in range(PARAMS.rows)) + ("wen_a", "wen_b")

BODY = """\
vdd vdd 0 {{vdd}}
vss vss 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
* Both clocks high, so the precharge is off. The sense lines, the wordlines and wen are held at
* 0 V over their drivers, so the comparators track and no cell or write driver is on the lines.
* Every bitline is held at vdd through 1 Gohm so that the operating point is defined.
{holds}
{lows}
xdut {ports} regfile_measured
iac 0 {line} dc 0 ac 1

.control
ac lin 3 {low:g} {high:g}
let y = 1 / v({line})
wrdata admittance.txt real(y) imag(y)
.endc
"""


class StudyError(RuntimeError):
    pass


def exposed(text: str) -> str:
    """The extracted block with the held nets added to its ports, as subcircuit regfile_measured."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt regfile "):
            words = line.split()
            missing = [net for net in HELD_LOW if not re.search(rf"\s{re.escape(net)}(\s|$)", text)]
            if missing:
                raise StudyError(f"the extracted block has no net {', '.join(missing)}")
            lines[index] = " ".join([".subckt", "regfile_measured"] + words[2:] + list(HELD_LOW))
            return "\n".join(lines) + "\n"
    raise StudyError("the extracted netlist has no subcircuit regfile")


def deck(header: str, line: str) -> str:
    ports = []
    for port in PARAMS.ports:
        if port in PARAMS.bitlines or port in ("vdd", "vss"):
            ports.append(port)
        elif port in ("clka", "clkb_port"):
            ports.append("high")
        elif port.startswith("dout"):
            ports.append(port)
        else:
            ports.append("low")
    ports += ["low"] * len(HELD_LOW)
    holds = "\n".join(f"rhold_{name} {name} vdd 1g" for name in PARAMS.bitlines)
    lows = "\n".join(f"vheld_{port} {port} 0 0" for port in PARAMS.ports if port.startswith("sense"))
    return header + BODY.format(holds=holds, lows=lows, ports=" ".join(ports), line=line, low=FREQUENCY / 2,
                                high=FREQUENCY * 1.5)


def capacitance(path: Path) -> float:
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < 4:
        raise StudyError(f"{path}: {data.shape} is not a sweep of the admittance")
    frequency, susceptance = data[1, 0], data[1, 3]
    return susceptance / (2 * math.pi * frequency)


def run(command: list[str], label: str) -> None:
    print(f"regfile capacitance: {label}: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{label} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def measure(folder: Path, home: Path) -> float:
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(home), "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise StudyError(f"ngspice failed in {folder}")
    return capacitance(folder / "admittance.txt")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Capacitance of each bitline of the extracted register file, "
                                                 "devices included.")
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "regfile_capacitance")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    try:
        # Take the corner's deck header from the column bench, and extract the block
        run(["signoff", "sim", "signoff/regfile.toml", "column", "--corner", args.corner, "-j", "1",
             "--out", str(out / "sim")], "deck header")
        run(["signoff", "extract", "signoff/regfile.toml", "regfile", "--out", str(out / "extract"),
             "--to", str(out / "extracted")], "extraction")
        text = (out / "sim" / "spec" / "column" / args.corner / "run.sp").read_text().splitlines()
        if ".include cells.spice" not in text:
            raise StudyError("the column's run deck includes no cells.spice")
        header = "\n".join(text[:text.index(".include cells.spice")]) + "\n.include block.spice\n"
        block = exposed((out / "extracted" / "regfile.spice").read_text())

        # Write one deck a bitline and run them
        folders = {}
        for line in PARAMS.bitlines:
            folder = out / line
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "block.spice").write_text(block)
            (folder / "run.sp").write_text(deck(header, line) + ".end\n")
            folders[line] = folder
        print(f"regfile capacitance: {len(folders)} ngspice runs, {args.jobs} at once", flush=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            values = dict(zip(folders, pool.map(lambda f: measure(f, out / "sim" / "spice"), folders.values())))
    except StudyError as error:
        print(f"regfile capacitance: FAIL {error}", flush=True)
        return 1

    # Report every line, then each pair's difference
    wrong = 0
    print(f"regfile capacitance: bitlines with their devices at {args.corner}, fF", flush=True)
    for line, value in values.items():
        inside = LEAST <= value <= MOST
        wrong += not inside
        print(f"regfile capacitance: {line:9s} {value * 1e15:6.2f}{'' if inside else '  outside 25 to 60 fF'}",
              flush=True)
    for column in range(PARAMS.columns):
        for port in "ab":
            first, second = values[f"bl{port}_{column}"], values[f"bl{port}_b_{column}"]
            print(f"regfile capacitance: bl{port}_b_{column} - bl{port}_{column} = {(second - first) * 1e15:+.2f} fF",
                  flush=True)
    low, high = min(values.values()), max(values.values())
    print(f"regfile capacitance: {low * 1e15:.2f} to {high * 1e15:.2f} fF over {len(values)} bitlines, "
          f"{wrong} outside 25 to 60 fF", flush=True)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
