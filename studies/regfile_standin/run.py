#!/usr/bin/env python3
"""Register file stand-in pattern timing"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from vinprim.analysis.corners import load_corners  # noqa: E402
# Take the register file's test pattern, the one the column bench runs.
from vinprim.regfile.pattern import PATTERN  # noqa: E402

TILE = "bitcell_tile_regfile"
ROWS = COLUMNS = 8
PERIOD = 10e-9
SENSE_DELAY = 1.5e-9
INPUT_DELAY = 0.3e-9
WIRING = 20e-15
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class StudyError(RuntimeError):
    pass


def run(command: list[str], **options) -> subprocess.CompletedProcess:
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)


def extract_comparator() -> Path:
    """The comparator extracted with C only, from a copy of its configuration in the project's build folder."""
    config = ROOT / "build" / "regfile_standin" / "comparator_c.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / "comparator.toml").read_text()
    text = re.sub(r'^parasitics = "rc"$', 'parasitics = "c"', text, count=1, flags=re.M)
    if 'parasitics = "c"' not in text:
        raise StudyError("the comparator configuration sets no parasitics to replace")
    config.write_text(text)
    result = run(["signoff", "extract", str(config.relative_to(ROOT)), "comparator"])
    if result.returncode != 0:
        raise StudyError(f"signoff extract exited {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")
    netlist = ROOT / "build" / "extracted" / "comparator.spice"
    if not netlist.exists():
        raise StudyError(f"{netlist}: not written by signoff extract")
    return netlist


def tile_schematic(folder: Path) -> Path:
    result = run([str(ROOT / ".venv-hdl21" / "bin" / "python"), "-m", "vinprim.netlist.build", str(folder), TILE])
    if result.returncode != 0:
        raise StudyError(f"the tile schematic failed: {result.stderr[-400:]}")
    return folder / f"{TILE}.spice"


def pulses(edges: list[tuple[float, float]], level: str) -> str:
    """A PWL source that is high over each (start, stop) span, with 20 ps ramps."""
    points = ["0 0"]
    for start, stop in edges:
        points.append(f"{start:.4e} 0 {start + 20e-12:.4e} {level} {stop:.4e} {level} {stop + 20e-12:.4e} 0")
    return "pwl(" + " ".join(points) + ")"


def periphery(port: str) -> str:
    """Precharge, write drivers and sense amplifiers of one port on the array's bitlines."""
    lines = [f"* port {port}"]
    for column in range(COLUMNS):
        bit, bar = f"bl{port}_{column}", f"bl{port}_b_{column}"
        lines += [
            f"cw{port}{column} {bit} 0 {WIRING}",
            f"cw{port}b{column} {bar} 0 {WIRING}",
            f"xpre{port}{column} {bit} clk{port} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            f"xpreb{port}{column} {bar} clk{port} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            f"xeq{port}{column} {bit} clk{port} {bar} vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15",
            f"xwz{port}{column} {bit} wen{port} s{port}{column} vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            f"xwzd{port}{column} s{port}{column} zero{port}{column} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            f"xwo{port}{column} {bar} wen{port} sb{port}{column} vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            f"xwod{port}{column} sb{port}{column} one{port}{column} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            f"xsense{port}{column} vdd vss sense{port} {bit} {bar} q{port}{column} qb{port}{column} comparator",
            f"cq{port}{column} q{port}{column} 0 5f",
            f"cqb{port}{column} qb{port}{column} 0 5f",
        ]
    for row in range(ROWS):
        lines += [
            f"xwlp{port}{row} wlm{port}{row} sel{port}{row} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            f"xwln{port}{row} wlm{port}{row} sel{port}{row} vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
            f"xwdp{port}{row} wl{port}_{row} wlm{port}{row} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
            f"xwdn{port}{row} wl{port}_{row} wlm{port}{row} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ]
    return "\n".join(lines)


def stimulus(port: int) -> str:
    """Ideal clocks, decoded wordline inputs and write data of one port."""
    name = "ab"[port]
    high = [(cycle * PERIOD + PERIOD / 2, (cycle + 1) * PERIOD) for cycle in range(len(PATTERN))]
    lines = [f"vclk{name} clk{name} 0 " + pulses(high, "{vdd}")]
    lines.append(f"vsense{name} sense{name} 0 " + pulses([(start + SENSE_DELAY, stop) for start, stop in high], "{vdd}"))
    writes = []
    selects = {row: [] for row in range(ROWS)}
    data = {column: ([], []) for column in range(COLUMNS)}
    for cycle, operations in enumerate(PATTERN):
        operation = operations[port]
        if operation is None:
            continue
        start, stop = high[cycle]
        selects[operation[1]].append((start, stop))
        if operation[0] == "write":
            writes.append((start, stop))
            for column in range(COLUMNS):
                one = (operation[2] >> column) & 1
                # Pull the line on the side that must fall: bl for a 0, bl_b for a 1
                data[column][1 if one else 0].append((start - PERIOD / 2 + INPUT_DELAY, stop))
    for row, spans in selects.items():
        lines.append(f"vsel{name}{row} sel{name}{row} 0 " + pulses(spans, "{vdd}"))
    lines.append(f"vwen{name} wen{name} 0 " + pulses(writes, "{vdd}"))
    for column, (zeros, ones) in data.items():
        lines.append(f"vzero{name}{column} zero{name}{column} 0 " + pulses(zeros, "{vdd}"))
        lines.append(f"vone{name}{column} one{name}{column} 0 " + pulses(ones, "{vdd}"))
    return "\n".join(lines)


def deck(corner, comparator: Path, tile: Path) -> str:
    rescap = {"nom": "typical"}
    res, cap = rescap.get(corner.res, corner.res), rescap.get(corner.cap, corner.cap)
    header = [
        f"* register file stand-in at {corner.name}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{corner.process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{corner.res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    header += [f".include {COMBINED}/continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    header += [
        f".include {COMBINED}/corners/{corner.process}.spice",
        f".include {COMBINED}/corners/{corner.process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {corner.temp}", f".param vdd={corner.vdd}",
        f".include {comparator}", f".include {tile}",
        "vdd vdd 0 {vdd}", "vss vss 0 0",
    ]
    ports = [f"bla_{c} bla_b_{c} blb_b_{c} blb_{c}" for c in range(COLUMNS)]
    ports += [f"wla_{r} wlb_{r}" for r in range(ROWS)]
    body = [f"xarray {' '.join(ports)} vdd vss {TILE}"]
    for port in (0, 1):
        body += [periphery("ab"[port]), stimulus(port)]
    probes = " ".join(f"v(q{name}{column})" for name in "ab" for column in range(COLUMNS))
    stop = len(PATTERN) * PERIOD
    control = [
        ".option klu pivrel=0.1",
        ".control",
        f"tran 20p {stop:.4e} 0 200p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata outputs.txt v(clka) {probes}",
        "rusage everything",
        ".endc", ".end",
    ]
    return "\n".join(header + body + control) + "\n"


def device_count(text: str, comparator: str, tile: str) -> int:
    """Kit devices of the stand-in: its own periphery, sixteen comparators and the array's cells."""
    own = sum(1 for line in text.splitlines() if "sky130_fd_pr__" in line)
    each = sum(1 for line in comparator.splitlines() if line[:1] in "xX" and "sky130_fd_pr__" in line)
    cell = sum(1 for line in tile.splitlines() if line[:1] in "xX" and "sky130_fd_pr__" in line)
    cells = sum(1 for line in tile.splitlines() if line[:1] in "xX" and "sky130_fd_pr__" not in line)
    return own + 2 * COLUMNS * each + cell * cells


def expected_words() -> list[tuple[int, int, int, int]]:
    """The word each read must return, from the writes of earlier cycles."""
    memory, result = {}, []
    for cycle, operations in enumerate(PATTERN):
        rows = [operation[1] for operation in operations if operation]
        if len(rows) == 2 and rows[0] == rows[1] and any(operation[0] == "write" for operation in operations):
            raise StudyError(f"cycle {cycle} writes a word that the other port also reaches")
        for port, operation in enumerate(operations):
            if operation and operation[0] == "read":
                if operation[1] not in memory:
                    raise StudyError(f"cycle {cycle} reads row {operation[1]} before any write")
                result.append((cycle, port, operation[1], memory[operation[1]]))
        for operation in operations:
            if operation and operation[0] == "write":
                memory[operation[1]] = operation[2]
    return result


def wrong_bits(path: Path, vdd: float) -> tuple[int, int]:
    """Wrong read bits, judged 0.5 ns before each cycle's end, and bits read."""
    import numpy as np
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    time_index = data[:, 0]
    wrong = total = 0
    for cycle, port, row, value in expected_words():
        when = (cycle + 1) * PERIOD - 0.5e-9
        for column in range(COLUMNS):
            level = float(np.interp(when, time_index, data[:, names.index(f"v(q{'ab'[port]}{column})")]))
            bit = (value >> column) & 1
            wrong += (level > vdd / 2) != bool(bit)
            total += 1
    return wrong, total


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Time the 16-cycle pattern on a register file stand-in.")
    parser.add_argument("--corner", default="ss_1v60_125")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "regfile_standin")
    args = parser.parse_args(argv)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners = load_corners(ROOT / "signoff" / "regfile.toml", ROOT)
    if args.corner not in corners:
        print(f"regfile stand-in: FAIL no corner {args.corner}", flush=True)
        return 1
    corner = corners[args.corner]
    try:
        print("regfile stand-in: extracting the comparator with C only", flush=True)
        comparator = extract_comparator()
        print("regfile stand-in: writing the 8x8 tile schematic", flush=True)
        tile = tile_schematic(folder)
        text = deck(corner, comparator, tile)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(text)
        devices = device_count(text, comparator.read_text(), tile.read_text())
        print(f"regfile stand-in: running the pattern at {corner.name} on one thread", flush=True)
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        seconds = time.monotonic() - start
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise StudyError(f"ngspice exited {result.returncode}")
        wrong, total = wrong_bits(folder / "outputs.txt", corner.vdd)
    except (StudyError, OSError, ValueError) as error:
        print(f"regfile stand-in: FAIL {error}", flush=True)
        return 1
    simulated = len(PATTERN) * PERIOD
    print(f"regfile stand-in: {seconds:.1f} s for {simulated * 1e9:.0f} ns, {devices} devices, "
          f"{seconds / devices / (simulated * 1e9) * 1e6:.2f} us per device and ns", flush=True)
    print(f"regfile stand-in: {wrong} of {total} read bits wrong", flush=True)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
