"""Corner crossings table"""

import argparse
import csv
import importlib.util
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/crossings.toml")
HEADER = ["row", "where", "value", "unit", "netlist"]
DROP = re.compile(r"^\s*\.param\s+cm_drop\s*=\s*(\S+)\s*$", re.IGNORECASE)
LOGS = ("run.log", "post.log")

# The overdrive waveform must show the corner's supply and common mode this closely
STIMULUS_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Column:
    heading: str
    figure: str
    digits: int


COLUMNS = (
    Column("tau_ps", "regen.tau_ps", 1),
    Column("errors", "overdrive.errors", 0),
    Column("supply_ma", "overdrive.supply_ma", 3),
    Column("tcq_ps", "overdrive.tcq_ps", 0),
)


class TableError(RuntimeError):
    """The configuration or the runs do not give a table."""


@dataclass(frozen=True)
class Row:
    """The specification's row that holds one column's figure."""
    name: str
    unit: str
    minimum: float | None
    maximum: float | None

    def misses(self, value: float) -> bool:
        return ((self.maximum is not None and value > self.maximum)
                or (self.minimum is not None and value < self.minimum))

    def limit(self) -> str:
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) + f" {self.unit}" if parts else "no limit"


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    rescap: str
    drop: float


@dataclass
class Crossing:
    corner: Corner
    values: dict[str, float | None] = field(default_factory=dict)
    measured_cm: float | None = None


# Configuration

def load_toml(path: Path) -> dict:
    if not path.is_file():
        raise TableError(f"{path}: missing")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{what}: {value!r} is not a number")
    return float(value)


def deck_drop(deck: Path) -> float:
    """The cm_drop default that the deck itself sets."""
    if not deck.is_file():
        raise TableError(f"{deck}: missing")
    found = [match.group(1) for line in deck.read_text().splitlines() if (match := DROP.match(line))]
    if len(found) != 1:
        raise TableError(f"{deck}: cm_drop set {len(found)} times, expected once")
    try:
        return number(float(found[0]), f"{deck}: cm_drop")
    except ValueError:
        raise TableError(f"{deck}: cm_drop {found[0]!r} is not a number") from None


def rescap(entry: dict) -> str:
    resistor, capacitor = entry.get("res", "typical"), entry.get("cap", "typical")
    return resistor if resistor == capacitor else f"R {resistor}, C {capacitor}"


def load_config(path: Path, root: Path) -> tuple[list[Corner], dict[str, Row], set[str]]:
    """The configuration's own corners, the row of each column and every row name."""
    config = load_toml(path)
    include = config.get("include")
    if not isinstance(include, str):
        raise TableError(f"{path}: no include of the specification's limits")
    limits = load_toml(root / include)

    # Find the row behind each column
    specs = limits.get("spec")
    if not isinstance(specs, list) or not specs:
        raise TableError(f"{include}: no spec rows")
    rows = {}
    for column in COLUMNS:
        matches = [spec for spec in specs if spec.get("figure") == column.figure and "at" not in spec]
        if len(matches) != 1:
            raise TableError(f"{include}: {len(matches)} rows for {column.figure}, expected one")
        spec = matches[0]
        rows[column.heading] = Row(
            name=spec.get("name", column.figure),
            unit=spec.get("unit", ""),
            minimum=None if spec.get("stretch") or "min" not in spec else number(spec["min"], f"{include}: min"),
            maximum=None if spec.get("stretch") or "max" not in spec else number(spec["max"], f"{include}: max"),
        )
    names = {spec.get("name") for spec in specs}

    # Read the overdrive deck's own common mode
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "overdrive"]
    if len(benches) != 1 or "deck" not in benches[0]:
        raise TableError(f"{path}: {len(benches)} overdrive benches with a deck, expected one")
    default_drop = deck_drop(root / benches[0]["deck"])

    # List the crossings
    corners = []
    for entry in config.get("corner", []):
        try:
            name = entry["name"]
            params = entry.get("params", {})
            corners.append(Corner(
                name=name,
                vdd=number(entry["vdd"], f"{name}: vdd"),
                rescap=rescap(entry),
                drop=number(params.get("cm_drop", default_drop), f"{name}: cm_drop"),
            ))
        except KeyError as error:
            raise TableError(f"{path}: corner without {error.args[0]}") from None
    if not corners:
        raise TableError(f"{path}: no corners of its own")
    if len({corner.name for corner in corners}) != len(corners):
        raise TableError(f"{path}: two corners share a name")
    return corners, rows, names


# Runs

def read_values(path: Path, rows: dict[str, Row], names: set[str]) -> dict[tuple[str, str], float]:
    """Each figure of values.csv by row and place."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header {lines[0] if lines else 'missing'}, expected {','.join(HEADER)}")
    wanted = {row.name for row in rows.values()}
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}: line {index} has {len(line)} fields")
        row, where, text, unit, netlist = line
        if row not in names:
            raise TableError(f"{path}: line {index} names an unknown row {row!r}")
        if row not in wanted:
            continue
        if netlist != "layout":
            raise TableError(f"{path}: line {index} is from the {netlist} netlist, not the extracted one")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: line {index} value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {index} value {text} is not finite")
        if (row, where) in values:
            raise TableError(f"{path}: {row} at {where} given twice")
        values[(row, where)] = value
    return values


def read_printed(folder: Path, name: str) -> float | None:
    """The one figure that a run printed under a name, or None when it printed none."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = []
    for log in LOGS:
        path = folder / log
        if path.is_file():
            found += [(path, match.group(1)) for line in path.read_text(errors="replace").splitlines()
                      if (match := pattern.match(line))]
    if not found:
        return None
    if len(found) > 1:
        raise TableError(f"{folder}: {name} printed {len(found)} times, expected once")
    path, text = found[0]
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: {name} {text} is not finite")
    return value


def load_overdrive():
    spec = importlib.util.spec_from_file_location("overdrive_post", ROOT / "benches" / "overdrive.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_stimulus(crossing: Crossing, waveform: Path, overdrive) -> None:
    """The supply and the input common mode that the overdrive run really had."""
    try:
        waves = overdrive.load(waveform)
    except overdrive.BenchError as error:
        raise TableError(str(error)) from None
    corner = crossing.corner
    supply = float(np.median(waves["v(vdd)"]))
    common = (waves["v(inp)"] + waves["v(inn)"]) / 2
    expected = corner.vdd - corner.drop
    if abs(supply - corner.vdd) > STIMULUS_TOLERANCE:
        raise TableError(f"{corner.name}: supply {supply:.4f} V in {waveform}, expected {corner.vdd} V")
    if max(abs(common.max() - expected), abs(common.min() - expected)) > STIMULUS_TOLERANCE:
        raise TableError(f"{corner.name}: common mode {common.min():.4f} to {common.max():.4f} V"
                         f" in {waveform}, expected {expected:.4f} V")
    crossing.measured_cm = float(common.mean())


def collect(corners: list[Corner], rows: dict[str, Row], values: dict[tuple[str, str], float],
            runs: Path, overdrive) -> list[Crossing]:
    crossings = []
    for corner in corners:
        crossing = Crossing(corner)
        for column in COLUMNS:
            value = values.get((rows[column.heading].name, corner.name))

            # Fall back on the run's own logs, because values.csv leaves out every figure
            # of a row that one run did not print
            if value is None:
                bench, name = column.figure.split(".", 1)
                value = read_printed(runs / "spec" / bench / corner.name, name)
                if value is not None:
                    print(f"crossings: {corner.name}: {column.heading} {value:g} from the run's log", flush=True)

            if column.heading == "errors" and value is not None and value != int(value):
                raise TableError(f"{corner.name}: errors {value} is not a count")
            crossing.values[column.heading] = value
        waveform = runs / "spec" / "overdrive" / corner.name / "overdrive.txt"
        if waveform.is_file():
            check_stimulus(crossing, waveform, overdrive)
        crossings.append(crossing)
    return crossings


# Table

def shown(value: float, digits: int, row: Row) -> str:
    """The value with enough digits that a miss never reads as the limit itself."""
    limits = [limit for limit in (row.minimum, row.maximum) if limit is not None]
    for places in range(digits, 7):
        text = f"{value:.{places}f}"
        if not row.misses(value) or all(float(text) != limit for limit in limits):
            return text
    return f"{value:.6g}"


def misses(crossing: Crossing, rows: dict[str, Row]) -> list[str]:
    found = []
    for column in COLUMNS:
        row = rows[column.heading]
        value = crossing.values[column.heading]
        if value is None:
            found.append(f"{column.heading} not measured")
        elif row.misses(value):
            found.append(f"{row.name} ({row.limit()})")
    if crossing.measured_cm is None:
        found.append("no overdrive waveform")
    return found


def greatest(crossings: list[Crossing], heading: str) -> Crossing | None:
    """The crossing with the greatest figure of a column."""
    measured = [crossing for crossing in crossings if crossing.values[heading] is not None]
    if not measured:
        return None
    return max(measured, key=lambda crossing: crossing.values[heading])


def render(crossings: list[Crossing], rows: dict[str, Row], command: str, revision: str) -> str:
    lines = [
        ".. Generated by studies/crossings/table.py from the runs of make crossings; do not edit.",
        f".. command: {command}",
        f".. commit: {revision}",
        "",
        ".. list-table:: Corner crossings on the extracted netlist",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - R and C",
        "     - common mode (V)",
    ]
    lines += [f"     - {column.heading}" for column in COLUMNS]
    lines.append("     - outside the limits")
    for crossing in crossings:
        corner = crossing.corner
        lines.append(f"   * - {corner.name}")
        lines.append(f"     - {corner.rescap}")
        lines.append(f"     - {corner.vdd - corner.drop:.2f}")
        for column in COLUMNS:
            row = rows[column.heading]
            value = crossing.values[column.heading]
            if value is None:
                lines.append("     - **not measured**")
            elif row.misses(value):
                lines.append(f"     - **{shown(value, column.digits, row)}**")
            else:
                lines.append(f"     - {shown(value, column.digits, row)}")
        found = misses(crossing, rows)
        lines.append(f"     - {', '.join(found) if found else 'none'}")
    return "\n".join(lines) + "\n"


def commit(root: Path) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root, for the config's paths")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("corners", help="print the crossings, with commas between them")
    table = commands.add_parser("table", help="write the table from a run folder of signoff sim")
    table.add_argument("--runs", type=Path, required=True, help="the --out folder of signoff sim")
    table.add_argument("--command", required=True, help="the command that made the runs")
    table.add_argument("--commit", help="the commit to name, from git by default")
    table.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    config = args.config if args.config.is_absolute() else args.root / args.config

    try:
        corners, rows, names = load_config(config, args.root)
        if args.action == "corners":
            print(",".join(corner.name for corner in corners))
            return 0

        # Read the figures and check each stimulus
        print(f"crossings: reading {len(corners)} crossings from {args.runs}", flush=True)
        values = read_values(args.runs / "spec" / "values.csv", rows, names)
        crossings = collect(corners, rows, values, args.runs, load_overdrive())
        text = render(crossings, rows, args.command, args.commit or commit(args.root))
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # Write the table, also when it is incomplete
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"crossings: wrote {args.out}")
    for column in COLUMNS:
        found = greatest(crossings, column.heading)
        if found:
            print(f"crossings: greatest {column.heading} {found.values[column.heading]:g}"
                  f" at {found.corner.name}")
    incomplete = 0
    for crossing in crossings:
        found = misses(crossing, rows)
        if found:
            print(f"crossings: {crossing.corner.name}: {', '.join(found)}")
        incomplete += any(value is None for value in crossing.values.values()) or crossing.measured_cm is None
    if incomplete:
        print(f"crossings: {incomplete} crossings lack a figure or their waveform, so the table is incomplete",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
