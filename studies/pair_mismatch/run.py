"""Pair mismatch study"""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from vinprim.sizes import COMPARATOR

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent


@dataclass(frozen=True)
class Shape:
    finger_width: float
    length: float
    fingers: int

    @property
    def width(self) -> float:
        return round(self.finger_width * self.fingers, 4)

    @property
    def area(self) -> float:
        return self.width * self.length


def parse_shape(text: str) -> Shape:
    finger_width, length, fingers = text.split(",")
    return Shape(float(finger_width), float(length), int(fingers))


def run_seed(template, folder: Path, seed: int, shapes, args) -> np.ndarray:
    folder.mkdir(parents=True, exist_ok=True)

    # Seed with .option seed in the deck, because rndseed in .spiceinit does not reach the
    # model parameters' AGAUSS and every run would draw anew
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = template.render(
        seed=seed,
        pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"),
        shapes=shapes,
        pairs=args.pairs,
        current=args.current,
        drain=args.drain,
        common_mode=args.common_mode,
    )
    (folder / "pair.cir").write_text(deck)

    result = subprocess.run(
        ["ngspice", "-b", "pair.cir"], cwd=folder, capture_output=True, text=True
    )
    (folder / "pair.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"seed {seed}: ngspice exited with {result.returncode}, see {folder / 'pair.log'}")

    # collect the balancing gate difference of every pair
    offsets = np.full((len(shapes), args.pairs), np.nan)
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 7 or fields[0] != "offset":
            continue
        s, k = int(fields[1]), int(fields[2])
        gate_b, gate_a, current_a, current_b = map(float, fields[3:])
        if abs(current_a - current_b) > 1e-3 * abs(current_a):
            raise RuntimeError(f"seed {seed}: pair {s}/{k} did not balance")
        offsets[s, k] = gate_b - gate_a
    if np.isnan(offsets).any():
        raise RuntimeError(f"seed {seed}: missing offsets, see {folder / 'pair.log'}")
    return offsets


def summarise(values_mv, area_um2: float) -> dict:
    """Mean, sigma with its 95 percent interval, and A_VT of one shape's offsets."""
    values = np.asarray(values_mv, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("values: at least two finite offsets are needed")
    if area_um2 <= 0:
        raise ValueError("area_um2: must be positive")
    count = values.size
    sigma = float(np.std(values, ddof=1))
    # Approximate the interval of sigma for a normal sample
    spread = 1.96 / math.sqrt(2 * (count - 1))
    return {"count": count, "mean": float(np.mean(values)), "sigma": sigma,
            "sigma_low": sigma * (1 - spread), "sigma_high": sigma * (1 + spread),
            "avt": sigma * math.sqrt(area_um2)}


def main() -> int:
    input_pair = COMPARATOR.input_pair
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "pair_mismatch"))
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--pairs", type=int, default=4, help="pairs of each shape in one deck")
    parser.add_argument("--current", type=float, default=0.7e-3, help="tail current of one pair, A")
    parser.add_argument("--drain", type=float, default=1.35)
    parser.add_argument("--common-mode", type=float, default=1.7)
    parser.add_argument(
        "--shape",
        action="append",
        help="finger_width,length,fingers in um; the comparator's input pair and 1.1,0.3,4 by default",
    )
    args = parser.parse_args()

    texts = args.shape or [
        f"{input_pair.finger_width},{input_pair.length},{input_pair.fingers}",
        "1.1,0.3,4",
    ]
    shapes = [parse_shape(text) for text in texts]
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined, trim_blocks=True
    )
    template = environment.get_template("pair.cir.j2")
    out = Path(args.out)

    # run every seed in its own folder
    samples = []
    for index in range(args.seeds):
        seed = args.first_seed + index
        offsets = run_seed(template, out / f"seed_{seed:03d}", seed, shapes, args)
        samples.append(offsets)
        print(
            f"seed {seed:3d} ({index + 1}/{args.seeds}): "
            + "  ".join(f"{1e3 * value:+7.2f}" for value in offsets[:, 0])
            + " mV",
            flush=True,
        )
    data = np.concatenate(samples, axis=1)

    # summarise each shape
    lines = [
        f"# {args.seeds} seeds from {args.first_seed}, {args.pairs} pairs a shape a seed, "
        f"tt_mm, 27 C, {1e3 * args.current:g} mA a pair, gates at {args.common_mode} V, drains at {args.drain} V",
        "shape  fingers  finger_width_um  length_um  area_um2  samples  mean_mv  sigma_mv  sigma_low_mv  sigma_high_mv  avt_mv_um",
    ]
    for s, shape in enumerate(shapes):
        figures = summarise(data[s] * 1e3, shape.area)
        lines.append(
            f"{s:5d}  {shape.fingers:7d}  {shape.finger_width:15.3f}  {shape.length:9.3f}  {shape.area:8.3f}  "
            f"{figures['count']:7d}  {figures['mean']:7.3f}  {figures['sigma']:8.3f}  {figures['sigma_low']:12.3f}  "
            f"{figures['sigma_high']:13.3f}  {figures['avt']:9.3f}"
        )
    summary = "\n".join(lines) + "\n"
    (out / "summary.txt").write_text(summary)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
