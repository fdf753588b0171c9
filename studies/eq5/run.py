"""Equation (5) against the regeneration bench"""

import argparse
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from vinprim.analysis import crosscheck, extracted, regeneration
from vinprim.analysis.corners import Corner, load_corners

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = "comparator"
BENCH = "regen"
NFET = "sky130_fd_pr__nfet_01v8"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

# AC sweep, and the frequency at which C' is read
POINTS_PER_DECADE = 10
START_HZ = 1e6
STOP_HZ = 1e11
CAPACITANCE_HZ = 1e8

# Largest split at the balanced point, and the tolerances of the two checks
# The real part also sees the wiring in series with the latch fingers, which
# the summed g_m leaves out, so it is held to 10 percent and not to 3.
BALANCE_V = 1e-3
HALF_TOLERANCE = 0.03
REAL_PART_TOLERANCE = 0.10


class StudyError(RuntimeError):
    """The study cannot give both figures."""


def corners(config: Path) -> dict[str, Corner]:
    return load_corners(config, ROOT)


def run(command: list[str], **options) -> subprocess.CompletedProcess:
    print("eq5: running " + " ".join(command), flush=True)
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)
    except FileNotFoundError as error:
        raise StudyError(f"{command[0]}: not found ({error})") from None


def ngspice(folder: Path, deck: str) -> str:
    print(f"eq5: ngspice {folder / deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice: not found") from None
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise StudyError(f"{folder / deck}: ngspice failed, see {Path(deck).stem}.log")
    return result.stdout


# Netlist

@dataclass
class Halves:
    cell: extracted.Subcircuit
    latch: dict[str, list[extracted.Device]]
    output: dict[str, list[extracted.Device]]
    load: dict[str, list[extracted.Device]]


def find_devices(cell: extracted.Subcircuit) -> Halves:
    """The cross-coupled fingers, the fingers with a diffusion on each output and each output's load."""
    latch, output, load = {}, {}, {}
    for net, other in (("outp", "outn"), ("outn", "outp")):
        if net not in cell.nets:
            raise StudyError(f"{cell.name}: no net {net}")
        latch[net] = extracted.cross_fingers(cell, drain=net, gate=other, model=NFET)
        if not latch[net]:
            raise StudyError(f"{cell.name}: no {NFET} finger with a diffusion on {net} and the gate on {other}")
        output[net] = extracted.diffusion_on(cell, net)
        load[net] = extracted.loads(cell, net, "vdd")
        # Refuse a load chain, whose segments would not all end on vdd
        if not load[net] or extracted.touching(cell, net) != load[net]:
            raise StudyError(f"{cell.name}: the load of {net} is not one or more segments from vdd")
    if len(latch["outp"]) != len(latch["outn"]):
        raise StudyError(f"{cell.name}: {len(latch['outp'])} fingers on outp against {len(latch['outn'])} on outn")
    return Halves(cell, latch, output, load)


# Decks

def environment() -> jinja2.Environment:
    loader = jinja2.FileSystemLoader([HERE, ROOT / "studies" / "sizing"])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                              keep_trailing_newline=True)


def write_decks(folder: Path, corner: Corner, netlist: Path, halves: Halves) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    cell = halves.cell
    mos = {device.name: device for net in ("outp", "outn") for device in halves.output[net] + halves.latch[net]}
    resistors = [device for net in ("outp", "outn") for device in halves.load[net]]
    nodes = {net: cell.node(net) for net in cell.nets}
    context = dict(
        corner=corner,
        combined=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined",
        rescap=RESCAP,
        netlist=netlist,
        common_mode=round(corner.vdd - 0.1, 4),
        ports=cell.ports,
        outp=cell.node("outp"),
        outn=cell.node("outn"),
        mos=sorted(mos.values(), key=lambda device: device.name),
        resistors=resistors,
        nodes=nodes,
        points_per_decade=POINTS_PER_DECADE,
        start_hz=START_HZ,
        stop_hz=STOP_HZ,
    )
    for name in ("models.spice", "metastable.cir"):
        (folder / name).write_text(environment().get_template(name + ".j2").render(**context))


# Figures

def half_figures(halves: Halves, values: dict[str, float], net: str) -> dict[str, float]:
    """g_m of the latch half and R' on one output."""
    gm = sum(values[f"{device.name.lower()}_gm"] for device in halves.latch[net])
    gds = sum(values[f"{device.name.lower()}_gds"] for device in halves.output[net])
    load_conductance = 0.0
    for device in halves.load[net]:
        current = values[f"{device.name.lower()}_i"]
        if current == 0:
            raise StudyError(f"{device.name}: no current through the load")
        drop = values[f"{device.name.lower()}_v0"] - values[f"{device.name.lower()}_v1"]
        load_conductance += abs(current / drop)
    return dict(gm=gm, gds=gds, load_ohm=1.0 / load_conductance, resistance=1.0 / (load_conductance + gds))


def admittance(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and the complex half-circuit admittance 2 I / (v(outp) - v(outn))."""
    if not path.exists():
        raise StudyError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path}: cannot read ({error})") from None
    # wrdata writes frequency and value pairs for each vector, real then imaginary part
    if data.shape[1] < 4 or data.shape[0] < 2:
        raise StudyError(f"{path}: {data.shape} is not a sweep of two vectors")
    frequency = data[:, 0]
    value = data[:, 1] + 1j * data[:, 3]
    if not np.all(np.isfinite(value)):
        raise StudyError(f"{path}: the admittance holds a value that is not finite")
    return frequency, value


def metastable(folder: Path, halves: Halves) -> dict[str, float]:
    names = ["outp_v", "outn_v"]
    for net in ("outp", "outn"):
        for device in halves.latch[net] + halves.output[net]:
            names += [f"{device.name.lower()}_{key}" for key in ("gm", "gds", "id")]
        for device in halves.load[net]:
            names += [f"{device.name.lower()}_{key}" for key in ("v0", "v1", "i")]
    values = crosscheck.read_echoed(ngspice(folder, "metastable.cir"), sorted(set(names)))

    split = values["outp_v"] - values["outn_v"]
    print(f"eq5: outp {values['outp_v']:.4f} V, outn {values['outn_v']:.4f} V", flush=True)
    if abs(split) > BALANCE_V:
        raise StudyError(f"the operating point is not balanced: outp - outn = {1e3 * split:.3f} mV")

    plus = half_figures(halves, values, "outp")
    minus = half_figures(halves, values, "outn")
    crosscheck.agree("g_m3 against g_m4", plus["gm"], minus["gm"], HALF_TOLERANCE)

    frequency, value = admittance(folder / "admittance.txt")
    index = int(np.argmin(np.abs(np.log(frequency / CAPACITANCE_HZ))))
    at = frequency[index]
    capacitance = value[index].imag / (2 * math.pi * at)
    net_gain = plus["gm"] - 1.0 / plus["resistance"]
    crosscheck.agree("Re(Y) against -(g_m3 - 1/R')", value[index].real, -net_gain, REAL_PART_TOLERANCE)

    return dict(
        outp_v=values["outp_v"], split_mv=1e3 * split,
        gm3=plus["gm"], gm4=minus["gm"], gds_outp=plus["gds"], load_ohm=plus["load_ohm"],
        resistance=plus["resistance"], resistance_outn=minus["resistance"], net_gain=net_gain,
        admittance_hz=at, real_part=value[index].real, capacitance=capacitance,
        tau_admittance=capacitance / -value[index].real if value[index].real < 0 else None,
        fingers=len(halves.latch["outp"]),
        capacitance_curve=[(f, v.imag / (2 * math.pi * f), v.real) for f, v in zip(frequency, value)],
    )


def summary(corner: Corner, figures: dict, tau_eq5: float, tau_bench, ratio) -> str:
    def show(value, scale, form):
        return "missing" if value is None else form.format(value * scale)

    rows = [
        ("corner", corner.name, ""),
        ("latch fingers a half", str(figures.get("fingers", "missing")), ""),
        ("outp at the balanced point", show(figures.get("outp_v"), 1, "{:.4f}"), "V"),
        ("outp - outn", show(figures.get("split_mv"), 1, "{:.4f}"), "mV"),
        ("g_m3 (outp half)", show(figures.get("gm3"), 1e3, "{:.4f}"), "mS"),
        ("g_m4 (outn half)", show(figures.get("gm4"), 1e3, "{:.4f}"), "mS"),
        ("load resistance", show(figures.get("load_ohm"), 1, "{:.1f}"), "ohm"),
        ("output conductance on outp", show(figures.get("gds_outp"), 1e6, "{:.2f}"), "uS"),
        ("R'", show(figures.get("resistance"), 1, "{:.1f}"), "ohm"),
        ("R' (outn half)", show(figures.get("resistance_outn"), 1, "{:.1f}"), "ohm"),
        ("g_m3 - 1/R'", show(figures.get("net_gain"), 1e3, "{:.4f}"), "mS"),
        ("-Re(Y) at the C' frequency", show(-figures["real_part"] if "real_part" in figures else None,
                                            1e3, "{:.4f}"), "mS"),
        ("C' frequency", show(figures.get("admittance_hz"), 1e-6, "{:.0f}"), "MHz"),
        ("C'", show(figures.get("capacitance"), 1e15, "{:.2f}"), "fF"),
        ("tau_eq5", show(tau_eq5, 1e12, "{:.2f}"), "ps"),
        ("C' / -Re(Y)", show(figures.get("tau_admittance"), 1e12, "{:.2f}"), "ps"),
        ("tau_ps of the bench", show(tau_bench, 1, "{:.2f}"), "ps"),
        ("ratio bench / eq5", show(ratio, 1, "{:.3f}"), ""),
    ]
    width = max(len(label) for label, _, _ in rows)
    lines = [f"{label.ljust(width)}  {value} {unit}".rstrip() for label, value, unit in rows]
    curve = figures.get("capacitance_curve")
    if curve:
        lines += ["", "frequency (Hz)   C' (fF)   Re(Y) (mS)"]
        lines += [f"{f:<14.4g} {1e15 * c:9.3f} {1e3 * g:12.5f}" for f, c, g in curve[::POINTS_PER_DECADE // 2]]
    return "\n".join(lines) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/comparator.toml"))
    parser.add_argument("--bench-config", type=Path, help="configuration for the bench run (default: --config)")
    parser.add_argument("--corner", default="ss_1v60_125")
    parser.add_argument("--no-extract", action="store_true", help="use build/extracted/comparator.spice as it is")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "eq5")
    args = parser.parse_args()
    started = time.monotonic()

    table = corners(ROOT / args.config)
    if args.corner not in table:
        print(f"eq5: unknown corner {args.corner}, one of {', '.join(table)}", file=sys.stderr)
        return 2
    corner = table[args.corner]
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    folder = out / corner.name
    figures: dict = {}
    tau_eq5 = tau_bench = ratio = None
    status = 0

    try:
        # Extract the layout
        netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
        if not args.no_extract:
            result = run(["signoff", "extract", str(args.config), CELL])
            if result.returncode != 0:
                raise StudyError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
        if not netlist.exists():
            raise StudyError(f"{netlist}: missing")
        halves = find_devices(extracted.read_subcircuit(netlist.read_text(), CELL))
        print(f"eq5: ports {' '.join(halves.cell.ports)}, "
              f"{len(halves.latch['outp'])} latch fingers a half", flush=True)

        # Start the bench, which runs while the own decks do
        write_decks(folder, corner, netlist, halves)
        command = ["signoff", "sim", str(args.bench_config or args.config), BENCH, "--corner", corner.name]
        print("eq5: running " + " ".join(command), flush=True)
        try:
            bench = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise StudyError("signoff: not found") from None

        # Measure the balanced point
        try:
            figures = metastable(folder, halves)
            if figures["net_gain"] <= 0:
                raise StudyError(f"g_m3 - 1/R' = {1e3 * figures['net_gain']:.4f} mS is not positive")
            tau_eq5 = regeneration.tau_resistive(figures["capacitance"], figures["gm3"], figures["resistance"])
            print(f"eq5: tau_eq5 = {1e12 * tau_eq5:.2f} ps", flush=True)
        finally:
            output, _ = bench.communicate()
            (out / f"{BENCH}-{corner.name}.log").write_text(output)
            print(output, end="", flush=True)

        # Read the bench's figure, which a missed row still prints
        if bench.returncode not in (0, 1):
            raise StudyError(f"signoff sim exited {bench.returncode}")
        tau_bench = crosscheck.read_bench_figure(output, BENCH, corner.name, "tau_ps")
        ratio = crosscheck.compare(1e12 * tau_eq5, tau_bench)
    except (StudyError, crosscheck.CrossCheckError, extracted.NetlistError, ValueError) as error:
        print(f"eq5: FAIL {error}", file=sys.stderr, flush=True)
        status = 1
        if ratio is None and tau_eq5 is not None and tau_bench is not None:
            ratio = tau_bench / (1e12 * tau_eq5)

    text = summary(corner, figures, tau_eq5, tau_bench, ratio)
    text += f"\n{'PASS' if status == 0 else 'FAIL'} in {time.monotonic() - started:.0f} s\n"
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
