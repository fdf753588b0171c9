#!/usr/bin/env python3
"""Preamplifier time constant against the output admittance"""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from vinprim.analysis.crosscheck import CrossCheckError, agree  # noqa: E402
from vinprim.sizes import COMPARATOR  # noqa: E402

CORNER = "tt_1v80_27"
TOLERANCE = 0.2
CONDUCTANCE_HZ = 1e6
CAPACITANCE_HZ = 1e8

AC_BODY = """\
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 0
vinp inp 0 {vdd - 0.1}
vinn inn 0 {vdd - 0.1}
xdut vdd vss clk inp inn q qb comparator
cq q 0 5f
cqb qb 0 5f

* Drive 1 A of AC current into outp and out of outn while the comparator tracks
itest xdut.outn xdut.outp dc 0 ac 1
.option klu pivrel=0.1

.control
ac dec 10 1e6 1e10
let vdiff = v(xdut.outp) - v(xdut.outn)
let yre = real(2 / vdiff)
let yim = imag(2 / vdiff)
wrdata admittance.txt yre yim
.endc
"""


class StudyError(RuntimeError):
    pass


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_tau(run: Path) -> float:
    """tau_ps that the preamp bench's post script printed for the run."""
    log = run / "post.log"
    if not log.exists():
        raise StudyError(f"{log}: missing")
    match = re.search(r"^tau_ps = (\S+)\s*$", log.read_text(), re.M)
    if not match:
        raise StudyError(f"{log}: no tau_ps")
    return float(match.group(1)) * 1e-12


def admittance_deck(run_deck: str) -> str:
    """The bench run's header and trailer around the admittance sweep."""
    lines = run_deck.splitlines()
    if ".include cells.spice" not in lines:
        raise StudyError("the run deck includes no cells.spice")
    head = lines[:lines.index(".include cells.spice") + 1]
    trailer = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    if len(trailer) < 2:
        raise StudyError("the run deck has no trailer of parameters")
    return "\n".join(head) + "\n" + AC_BODY + "\n".join(lines[trailer[-1]:]) + "\n"


def read_admittance(path: Path) -> tuple[float, float]:
    """R' from the conductance at 1 MHz and C' from the susceptance at 100 MHz, on one half."""
    if not path.exists():
        raise StudyError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 4:
        raise StudyError(f"{path}: {data.shape} is not a sweep of two vectors")
    frequency, value = data[:, 0], data[:, 1] + 1j * data[:, 3]
    low = int(np.argmin(np.abs(np.log(frequency / CONDUCTANCE_HZ))))
    mid = int(np.argmin(np.abs(np.log(frequency / CAPACITANCE_HZ))))
    if value[low].real <= 0:
        raise StudyError(f"the output conductance is {value[low].real:.4g} S")
    return 1 / value[low].real, value[mid].imag / (2 * math.pi * frequency[mid])


def wiring_capacitance(netlist: str, net: str = "outp", other: str = "outn") -> float:
    """Extracted capacitance on one output's pieces, with the part to the other output counted twice."""
    total = cross = 0.0
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", words[3])
        if not match:
            raise StudyError(f"unreadable capacitor {line.strip()!r}")
        value = float(match.group(1)) * scale[match.group(2).lower()]
        first, second = (word.lower().split("__")[0] for word in words[1:3])
        if (first == net) != (second == net):
            total += value
            if {first, second} == {net, other}:
                cross += value
    if total == 0:
        raise StudyError(f"no extracted capacitance on {net}")
    return total + cross


def check(out: Path) -> dict:
    """The bench's tau at tt, the admittance's R' C' on the same netlist, and the hand R_L C'."""
    sim = out / "sim"
    command = ["signoff", "sim", "signoff/comparator.toml", "preamp", "--corner", CORNER, "-j", "1", "--out", str(sim)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"signoff sim exited {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")
    run = sim / "spec" / "preamp" / CORNER
    tau = bench_tau(run)

    # Sweep the admittance on the bench's own header and netlist
    folder = out / "admittance"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((run / "cells.spice").read_text())
    (folder / "run.sp").write_text(admittance_deck((run / "run.sp").read_text()))
    spiceinit = sim / "spice" / ".spiceinit"
    environment = {**os.environ, "HOME": str(spiceinit.parent)}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited {result.returncode} on the admittance sweep")
    resistance, capacitance = read_admittance(folder / "admittance.txt")

    # Hand figure of the load and the extracted wiring alone
    value = load(ROOT / "studies" / "resistor_value" / "second.py", "resistor_value")
    body, heads = value.hand_resistance(COMPARATOR.load.width, COMPARATOR.load.segment_length)
    wiring = wiring_capacitance((run / "cells.spice").read_text())
    return {"tau": tau, "resistance": resistance, "capacitance": capacitance, "tau_admittance": resistance * capacitance,
            "load": body + heads, "wiring": wiring, "tau_hand": (body + heads) * wiring}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the preamp bench's time constant with R' C' of the outputs.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "preamp_check", help="run folder")
    args = parser.parse_args(argv)
    print(f"preamp check: extracted comparator at {CORNER}", flush=True)
    try:
        figures = check(args.out.resolve())
        difference = agree("preamp time constant", figures["tau"], figures["tau_admittance"], TOLERANCE)
    except (StudyError, CrossCheckError, OSError, ValueError) as error:
        print(f"preamp check: FAIL {error}", flush=True)
        return 1
    print(f"preamp check: bench tau {figures['tau'] * 1e12:.2f} ps", flush=True)
    print(f"preamp check: R' {figures['resistance']:.1f} ohm, C' {figures['capacitance'] * 1e15:.2f} fF, "
          f"R' C' {figures['tau_admittance'] * 1e12:.2f} ps, {100 * difference:.1f} percent apart", flush=True)
    print(f"preamp check: hand R_L {figures['load']:.1f} ohm, extracted wiring on outp {figures['wiring'] * 1e15:.2f} fF, "
          f"R_L C'_wiring {figures['tau_hand'] * 1e12:.2f} ps", flush=True)
    print("preamp check: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
