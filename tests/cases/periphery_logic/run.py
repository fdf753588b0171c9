"""Port logic benches on the schematics"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

# Corners as (process, vdd, temperature), named as the register file's specification names them
CORNERS = {
    "tt_1v80_27": ("tt", 1.8, 27),
    "ss_1v60_125": ("ss", 1.6, 125),
    "ff_1v95_n40": ("ff", 1.95, -40),
}

# Delay bench of each cell, with the figures it measures
DELAYS = {
    "regfile_latch": ("latch_delay.sp", ("d_to_q_rise", "d_to_q_fall", "clk_to_closed")),
    "regfile_decoder": ("decoder_delay.sp", ("clk_to_wl_rise", "clk_to_wl_fall", "wl_rise_time", "other_wl_max")),
    "regfile_write_enable": ("write_enable_delay.sp", ("clk_to_wen_rise", "clk_to_wen_fall", "wen_rise_time")),
    "regfile_delay_chain": ("delay_chain_delay.sp", ("clk_to_sense_rise", "clk_to_sense_fall", "sense_rise_time")),
}
CELLS = ("regfile_latch", "regfile_input_latches", "regfile_decoder", "regfile_write_enable", "regfile_delay_chain")

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


def schematics(folder: Path) -> Path:
    """Write the port logic schematics with Hdl21 into folder."""
    if not HDL_PYTHON.exists():
        raise BenchError(f"{HDL_PYTHON} is missing; run make setup")
    result = subprocess.run([str(HDL_PYTHON), "-m", "vinprim.netlist.build", str(folder), *CELLS], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the schematics were not written: {result.stderr[-400:]}")
    return folder


def compose(deck: str, netlists: Path, cell: str, corner: str) -> str:
    """The deck with the kit's models at the corner, vdd and the cell's schematic in front of its body."""
    if corner not in CORNERS:
        raise BenchError(f"corner: no corner {corner!r}, only {', '.join(CORNERS)}")
    process, vdd, temp = CORNERS[corner]
    lines = (HERE / deck).read_text().splitlines()
    header = [f"{lines[0]} at {corner}", f".lib {LIBRARY} {process}", f".temp {temp}", f".param vdd={vdd}",
              f".include {netlists / (cell + '.spice')}"]
    return "\n".join(header + lines[1:]) + "\n"


def simulate(folder: Path, deck: str, netlists: Path, cell: str, corner: str) -> str:
    """Run one deck in folder with one thread; returns ngspice's output and fails on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(compose(deck, netlists, cell, corner))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {name} at {corner}: {text[-600:]}")
    return text


def measures(text: str, names) -> dict[str, float]:
    """The named .meas results of a run; a missing or failed one is an error."""
    found = {}
    for name, value in MEASURE.findall(text):
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{name} reads {value!r}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def waves(path: Path) -> dict[str, list[float]]:
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path} line {number} has {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {line!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns[names[0]]:
        raise BenchError(f"{path} holds no sample")
    return columns


def sample(columns: dict[str, list[float]], name: str, at: float) -> float:
    """The value of a column at the first sample at or after a time."""
    times = columns["time"]
    for index, t in enumerate(times):
        if t >= at - 1e-15:
            return columns[name][index]
    raise BenchError(f"the run ends at {times[-1]:.3g} s, before {at:.3g} s")


def main() -> int:
    parser = argparse.ArgumentParser(description="Measure the port logic delays on the schematics.")
    parser.add_argument("--corner", default="ss_1v60_125", choices=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "periphery_logic_delays")
    parser.add_argument("--netlists", type=Path, help="a folder of netlists to run in place of the schematics, "
                        "such as the extracted ones of build/signoff/regfile/netlists")
    args = parser.parse_args()
    netlists = args.netlists.resolve() if args.netlists else schematics(args.out / "netlist")
    print(f"port logic delays at {args.corner} on the netlists in {netlists}", flush=True)
    for cell, (deck, names) in DELAYS.items():
        start = time.monotonic()
        figures = measures(simulate(args.out / args.corner, deck, netlists, cell, args.corner), names)
        print(f"  {cell} ({time.monotonic() - start:.1f} s)", flush=True)
        for name, value in figures.items():
            shown = f"{value:.3f} V" if name.endswith("_max") else f"{value * 1e12:.0f} ps"
            print(f"    {name:20s} {shown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
