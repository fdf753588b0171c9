"""Fig. 8 sweep"""

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from vinprim.analysis import fit, regeneration

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# The paper's worked example, section III
RESISTANCE = 500.0
TRANSCONDUCTANCE = 3e-3
CAPACITANCES = (20e-15, 40e-15)
INDUCTANCES = (0, 2e-9, 5e-9, 10e-9, 15e-9, 18e-9, 20e-9, 25e-9, 30e-9, 40e-9)
EXAMPLE = (20e-15, 18e-9)

# Start, record and fit settings
START = 1e-6
RECORD_TAUS = 20
STEPS_PER_TAU = 400
TAIL = 0.5
TOLERANCE = 0.005
LIMIT_PERCENT = 10.0


class SimulationError(RuntimeError):
    """A run gave no usable record."""


@dataclass
class Point:
    capacitance: float
    inductance: float
    analytic: float
    simulated: float

    @property
    def deviation(self) -> float:
        return 100.0 * (self.simulated - self.analytic) / self.analytic


@dataclass
class Example:
    capacitance: float
    inductance: float
    resistive: float
    inductive: float

    @property
    def cut(self) -> float:
        return 100.0 * (1.0 - self.inductive / self.resistive)


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def deck(capacitance: float, inductance: float) -> str:
    tau = regeneration.tau_resistive(capacitance, TRANSCONDUCTANCE, RESISTANCE)
    return environment().get_template("fig8.cir.j2").render(
        capacitance=capacitance, inductance=inductance, resistance=RESISTANCE,
        transconductance=TRANSCONDUCTANCE, start=START, step=f"{tau / STEPS_PER_TAU:.4g}",
        stop=f"{RECORD_TAUS * tau:.4g}")


def simulate(folder: Path, text: str, ngspice: str = "ngspice") -> Path:
    """Run one deck in its own folder with one thread, and return its raw file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "fig8.cir").write_text(text)
    raw = folder / "fig8.raw"
    if raw.exists():
        raw.unlink()
    if shutil.which(ngspice) is None:
        raise SimulationError(f"{ngspice}: the simulator is not on PATH")
    result = subprocess.run([ngspice, "-b", "fig8.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "fig8.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.exists():
        raise SimulationError(f"{folder}: ngspice failed, see fig8.log")
    return raw


def read_difference(raw: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and v(p) - v(n) from an ngspice raw file."""
    from spicelib import RawRead

    try:
        data = RawRead(str(raw), traces_to_read=["time", "v(p)", "v(n)"], dialect="ngspice", verbose=False)
        time = np.real(np.asarray(data.get_trace("time").get_wave(), dtype=complex))
        difference = np.real(np.asarray(data.get_trace("v(p)").get_wave(), dtype=complex)
                             - np.asarray(data.get_trace("v(n)").get_wave(), dtype=complex))
    except Exception as error:
        raise SimulationError(f"{raw}: cannot read the raw file ({error})") from error
    if time.size < fit.MIN_POINTS or time.shape != difference.shape:
        raise SimulationError(f"{raw}: the raw file holds {time.size} points")
    return np.abs(time), difference


def simulated_tau(folder: Path, capacitance: float, inductance: float, ngspice: str = "ngspice") -> float:
    raw = simulate(folder, deck(capacitance, inductance), ngspice)
    time, difference = read_difference(raw)
    return 1.0 / fit.settled_growth(time, difference, tail=TAIL, tolerance=TOLERANCE)


def worst(points: list[Point]) -> Point:
    """The point of largest deviation in magnitude."""
    if not points:
        raise ValueError("points: no point to summarise")
    return max(points, key=lambda point: abs(point.deviation))


def text_plot(points: list[Point], width: int = 61, height: int = 17) -> str:
    """1/s1 over its L = 0 value against L, analytic as lines and simulated as points."""
    lines_marks, point_marks = ("-", "="), ("o", "x")
    top_l = max(p.inductance for p in points)
    grid = [[" "] * width for _ in range(height)]
    bottom = np.floor(10 * min(p.simulated / regeneration.tau_resistive(p.capacitance, TRANSCONDUCTANCE, RESISTANCE)
                               for p in points)) / 10

    def cell(inductance, ratio):
        column = round(inductance / top_l * (width - 1))
        row = round((1.0 - ratio) / (1.0 - bottom) * (height - 1))
        return min(max(row, 0), height - 1), column

    for index, capacitance in enumerate(CAPACITANCES):
        base = regeneration.tau_resistive(capacitance, TRANSCONDUCTANCE, RESISTANCE)
        for column in range(width):
            inductance = column / (width - 1) * top_l
            ratio = regeneration.tau_inductive(capacitance, TRANSCONDUCTANCE, RESISTANCE, inductance) / base
            row, _ = cell(inductance, ratio)
            grid[row][column] = lines_marks[index]
    for point in points:
        index = CAPACITANCES.index(point.capacitance)
        base = regeneration.tau_resistive(point.capacitance, TRANSCONDUCTANCE, RESISTANCE)
        row, column = cell(point.inductance, point.simulated / base)
        grid[row][column] = point_marks[index]
    rows = []
    for number, line in enumerate(grid):
        ratio = 1.0 - number / (height - 1) * (1.0 - bottom)
        rows.append(f"    {ratio:4.2f} |" + "".join(line))
    rows.append("         +" + "-" * width)
    rows.append(f"          0{' ' * (width - 9)}{top_l * 1e9:.0f} nH")
    rows.append("    20 fF: equation (12) -, simulated o.  40 fF: equation (12) =, simulated x.")
    return "\n".join(rows)


def main() -> int:
    parser = argparse.ArgumentParser(description="Simulate the Fig. 8 model against equation (12).")
    parser.add_argument("--out", default=str(ROOT / "build" / "fig8"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "regeneration.rst"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()
    out = Path(args.out)

    # Worked example
    c, l = EXAMPLE
    example = Example(c, l, regeneration.tau_resistive(c, TRANSCONDUCTANCE, RESISTANCE),
                      regeneration.tau_inductive(c, TRANSCONDUCTANCE, RESISTANCE, l))
    print(f"worked example: C = 20 fF, L = 18 nH: 1/s1 {example.resistive * 1e12:.2f} ps without L, "
          f"{example.inductive * 1e12:.2f} ps with it, a {example.cut:.1f} % cut (the paper gives 62 %)")

    # Sweep
    points = []
    total = len(CAPACITANCES) * len(INDUCTANCES)
    for capacitance in CAPACITANCES:
        for inductance in INDUCTANCES:
            name = f"c{capacitance * 1e15:g}f_l{inductance * 1e9:g}n"
            analytic = regeneration.tau_inductive(capacitance, TRANSCONDUCTANCE, RESISTANCE, inductance)
            simulated = simulated_tau(out / name, capacitance, inductance, args.ngspice)
            points.append(Point(capacitance, inductance, analytic, simulated))
            print(f"point {len(points)}/{total} {name}: analytic {analytic * 1e12:.3f} ps, "
                  f"simulated {simulated * 1e12:.3f} ps, {points[-1].deviation:+.1e} %", flush=True)

    # Document
    version = subprocess.run([args.ngspice, "-v"], capture_output=True, text=True).stdout.strip().splitlines()
    marks = "20 fF as -, 40 fF as ="
    text = environment().get_template("regeneration.rst.j2").render(
        resistance=RESISTANCE, transconductance=TRANSCONDUCTANCE, example=example, start=START,
        record_taus=RECORD_TAUS, tolerance=TOLERANCE, limit=LIMIT_PERCENT, rows=points, worst=worst(points),
        plot=text_plot(points), marks=marks, command="python studies/fig8/run.py",
        ngspice=next((line.strip("* ").split()[0] for line in version if "ngspice" in line.lower()), "ngspice"))
    Path(args.doc).write_text(text)
    print(f"wrote {args.doc}")

    summary = worst(points)
    print(f"fig8 worst deviation: {abs(summary.deviation):.1f} %")
    return 0 if abs(summary.deviation) <= LIMIT_PERCENT else 1


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
