"""Offset by bisection against a slow ramp"""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from vinprim.analysis.corners import Corner, load_corners

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BENCH = ROOT / "benches" / "offset.sp"
CELL = "comparator"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# Clock of the bench and of the ramps, and where q is read after each rising edge
FIRST_EDGE = 0.2e-9
PERIOD = 2e-9
READ_AFTER = 1.95e-9
RAIL = 0.1

# Coarse ramp over the middle half of the bench's bracket, then a fine ramp each way about its
# switch point
COARSE_MV = (-30.0, 30.0, 1.0)
FINE_SPAN_MV = 2.0
FINE_STEP_MV = 0.05
COARSE_MAX_STEP = "50p"
FINE_MAX_STEP = "20p"

TOLERANCE_MV = 1.0

COLUMNS = ("time", "v(clk)", "v(q)", "v(qb)", "v(vdd)", "v(inp)", "v(inn)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    """The study cannot give or compare its two figures."""


@dataclass(frozen=True)
class Ramp:
    name: str
    start_mv: float
    stop_mv: float
    step_mv: float
    max_step: str

    @property
    def cycles(self) -> int:
        count = round(abs(self.stop_mv - self.start_mv) / self.step_mv)
        if count < 2 or not np.isclose(count * self.step_mv, abs(self.stop_mv - self.start_mv)):
            raise StudyError(f"{self.name}: {self.start_mv} to {self.stop_mv} mV is not a whole number of "
                             f"{self.step_mv} mV steps")
        return count

    @property
    def rising(self) -> bool:
        return self.stop_mv > self.start_mv


def corners(config: Path) -> dict[str, Corner]:
    return load_corners(config, ROOT)


# Decks

def environment() -> jinja2.Environment:
    loader = jinja2.FileSystemLoader([HERE, ROOT / "studies" / "sizing"])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                              keep_trailing_newline=True)


def write_models(folder: Path, corner: Corner) -> None:
    """The corner's models with mismatch switched on."""
    text = environment().get_template("models.spice.j2").render(
        corner=corner, combined=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined",
        rescap=RESCAP)
    switch = ".param MC_MM_SWITCH=0"
    if text.count(switch) != 1:
        raise StudyError(f"the models template does not hold exactly one '{switch}' line")
    (folder / "models.spice").write_text(text.replace(switch, ".param MC_MM_SWITCH=1"))


def bisection_deck(corner: Corner, netlist: Path, seed: int) -> str:
    """The offset bench behind the header that the ramps use."""
    if not BENCH.exists():
        raise StudyError(f"{BENCH}: missing")
    lines = BENCH.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header = [
        f"* offset bench, seed {seed}, {corner.name}",
        ".include models.spice",
        f".include {netlist}",
        f".temp {corner.temp}",
        f".option seed={seed}",
        f".param vdd={corner.vdd}",
    ]
    return "\n".join(header + body + [".end", ""])


def ramp_deck(corner: Corner, netlist: Path, seed: int, ramp: Ramp) -> str:
    last_edge = FIRST_EDGE + PERIOD * (ramp.cycles + 1)
    return environment().get_template("ramp.cir.j2").render(
        name=ramp.name, corner=corner, netlist=netlist, seed=seed, start_mv=ramp.start_mv,
        stop_mv=ramp.stop_mv, step_mv=ramp.step_mv, max_step=ramp.max_step,
        last_edge_ns=round(last_edge * 1e9, 6), stop_ns=round((last_edge + READ_AFTER) * 1e9, 6))


# Simulation

def start(folder: Path, deck: str, text: str) -> subprocess.Popen:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / deck).write_text(text)
    for stale in ("ramp.txt", Path(deck).stem + ".log"):
        (folder / stale).unlink(missing_ok=True)
    print(f"offset_check: ngspice {folder / deck}", flush=True)
    try:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice: not found") from None


def finish(process: subprocess.Popen, folder: Path, deck: str) -> str:
    output, _ = process.communicate()
    (folder / (Path(deck).stem + ".log")).write_text(output)
    if process.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"{folder / deck}: ngspice exited {process.returncode}, see {Path(deck).stem}.log")
    return output


def read_figure(text: str, name: str) -> float:
    """The one value printed as 'name = number'."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise StudyError(f"{name}: {match.group(2)!r} is not a number") from None
    if len(values) != 1:
        raise StudyError(f"{name}: printed {len(values)} times, expected once")
    if not np.isfinite(values[0]):
        raise StudyError(f"{name}: {values[0]} is not finite")
    return values[0]


# Ramp figures

def load_waves(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise StudyError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise StudyError(f"{path}: columns {lines[0].split() if lines else []}, expected {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise StudyError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.isfinite(data).all():
        raise StudyError(f"{path}: value that is not finite")
    if (np.diff(data[:, 0]) <= 0).any():
        raise StudyError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def decisions(waves: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Split at each rising edge in mV and whether q is high when it is read, warm-up left out."""
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    if vdd <= 0:
        raise StudyError(f"supply at {vdd} V")
    clock = waves["v(clk)"]
    below = clock < vdd / 2
    starts = np.nonzero(below[:-1] & ~below[1:])[0]
    edges = np.array([time[i] + (vdd / 2 - clock[i]) / (clock[i + 1] - clock[i]) * (time[i + 1] - time[i])
                      for i in starts])
    edges = edges[edges + READ_AFTER <= time[-1] + 1e-15]
    if edges.size < 3:
        raise StudyError(f"{edges.size} decisions in the waveform")
    split = 1e3 * np.interp(edges, time, waves["v(inp)"] - waves["v(inn)"])
    q = np.interp(edges + READ_AFTER, time, waves["v(q)"])
    qb = np.interp(edges + READ_AFTER, time, waves["v(qb)"])
    high = (q > (1 - RAIL) * vdd) & (qb < RAIL * vdd)
    low = (q < RAIL * vdd) & (qb > (1 - RAIL) * vdd)
    undecided = np.nonzero(~(high | low))[0]
    if undecided.size:
        raise StudyError(f"q and qb are not on opposite rails after edges {undecided.tolist()}")
    return split[1:], high[1:]


def switch_point(split_mv: np.ndarray, high: np.ndarray, rising: bool) -> float:
    """Midpoint between the two splits either side of the one change of decision."""
    split_mv = np.asarray(split_mv, dtype=float)
    high = np.asarray(high, dtype=bool)
    if split_mv.size != high.size or split_mv.size < 2:
        raise StudyError(f"{split_mv.size} splits against {high.size} decisions")
    steps = np.diff(split_mv)
    if not ((steps > 0).all() if rising else (steps < 0).all()):
        raise StudyError(f"the split does not {'rise' if rising else 'fall'} at every edge")
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if changes.size != 1:
        raise StudyError(f"q changes {changes.size} times on the ramp, expected once")
    index = int(changes[0])
    if high[index + 1] != rising:
        raise StudyError(f"q turns {'low' if rising else 'high'} as the split {'rises' if rising else 'falls'}")
    return float((split_mv[index] + split_mv[index + 1]) / 2)


def agree(bisection_mv, ramp_mv, tolerance_mv: float = TOLERANCE_MV) -> float:
    """The difference of the two figures, or raise when it is above the tolerance."""
    for name, value in (("bisection", bisection_mv), ("ramp", ramp_mv)):
        if value is None or not np.isfinite(value):
            raise StudyError(f"{name}: no figure")
    difference = float(bisection_mv - ramp_mv)
    if abs(difference) > tolerance_mv:
        raise StudyError(f"bisection {bisection_mv:.3f} mV and ramp {ramp_mv:.3f} mV differ by "
                         f"{abs(difference):.3f} mV, more than {tolerance_mv} mV")
    return difference


def ramp_figure(folder: Path, ramp: Ramp) -> float:
    split, high = decisions(load_waves(folder / "ramp.txt"))
    if split.size != ramp.cycles + 1:
        raise StudyError(f"{ramp.name}: {split.size} decisions, expected {ramp.cycles + 1}")
    point = switch_point(split, high, ramp.rising)
    print(f"offset_check: {ramp.name} switches at {point:+.3f} mV", flush=True)
    return point


# Study

def summary(corner: Corner, seed: int, figures: dict) -> str:
    def show(name):
        value = figures.get(name)
        return "missing" if value is None else f"{value:+.3f}"

    rows = [
        ("corner", corner.name, ""),
        ("seed", str(seed), ""),
        ("bisection (bench)", show("bisection"), "mV"),
        ("coarse ramp, 1 mV a cycle", show("coarse"), "mV"),
        (f"fine ramp up, {FINE_STEP_MV} mV a cycle", show("up"), "mV"),
        (f"fine ramp down, {FINE_STEP_MV} mV a cycle", show("down"), "mV"),
        ("ramp, mean of up and down", show("ramp"), "mV"),
        ("bisection - ramp", show("difference"), "mV"),
    ]
    width = max(len(label) for label, _, _ in rows)
    return "\n".join(f"{label.ljust(width)}  {value} {unit}".rstrip() for label, value, unit in rows) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/comparator.toml"))
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--seed", type=int, default=2)
    parser.add_argument("--no-extract", action="store_true", help="use build/extracted/comparator.spice as it is")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "offset_check")
    args = parser.parse_args()
    started = time.monotonic()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    figures: dict = {}
    status = 0
    corner = None

    try:
        table = corners(ROOT / args.config)
        if args.corner not in table:
            raise StudyError(f"unknown corner {args.corner}, one of {', '.join(table)}")
        corner = table[args.corner]

        # Extract the layout
        netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
        if not args.no_extract:
            command = ["signoff", "extract", str(args.config), CELL]
            print("offset_check: running " + " ".join(command), flush=True)
            try:
                result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            except FileNotFoundError:
                raise StudyError("signoff: not found") from None
            if result.returncode != 0:
                raise StudyError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
        if not netlist.exists():
            raise StudyError(f"{netlist}: missing")
        write_models(out, corner)

        # Run the bench and the coarse ramp side by side
        coarse = Ramp("coarse", *COARSE_MV, COARSE_MAX_STEP)
        jobs = [(out / "bisection", "bisection.cir", bisection_deck(corner, netlist, args.seed)),
                (out / "coarse", "ramp.cir", ramp_deck(corner, netlist, args.seed, coarse))]
        for folder, _, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "models.spice").write_text((out / "models.spice").read_text())
        processes = [start(folder, deck, text) for folder, deck, text in jobs]
        outputs = [finish(process, folder, deck) for process, (folder, deck, _) in zip(processes, jobs)]
        figures["bisection"] = read_figure(outputs[0], "vos_mv")
        print(f"offset_check: bisection gives {figures['bisection']:+.3f} mV", flush=True)
        figures["coarse"] = ramp_figure(out / "coarse", coarse)

        # Ramp each way across the coarse switch point
        centre = round(figures["coarse"] / FINE_STEP_MV) * FINE_STEP_MV
        ramps = [Ramp("up", centre - FINE_SPAN_MV, centre + FINE_SPAN_MV, FINE_STEP_MV, FINE_MAX_STEP),
                 Ramp("down", centre + FINE_SPAN_MV, centre - FINE_SPAN_MV, FINE_STEP_MV, FINE_MAX_STEP)]
        processes = []
        for ramp in ramps:
            folder = out / ramp.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "models.spice").write_text((out / "models.spice").read_text())
            processes.append(start(folder, "ramp.cir", ramp_deck(corner, netlist, args.seed, ramp)))
        for process, ramp in zip(processes, ramps):
            finish(process, out / ramp.name, "ramp.cir")
        for ramp in ramps:
            figures[ramp.name] = ramp_figure(out / ramp.name, ramp)

        # Compare the bench with the mean of both ramps
        figures["ramp"] = (figures["up"] + figures["down"]) / 2
        figures["difference"] = figures["bisection"] - figures["ramp"]
        agree(figures["bisection"], figures["ramp"])
    except (StudyError, OSError, ValueError) as error:
        print(f"offset_check: FAIL {error}", file=sys.stderr, flush=True)
        status = 1

    text = summary(corner, args.seed, figures) if corner else ""
    text += f"\n{'PASS' if status == 0 else 'FAIL'} in {time.monotonic() - started:.0f} s\n"
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
