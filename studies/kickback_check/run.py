"""Kickback by hand against the extracted netlist"""

import argparse
import importlib.util
import os
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2

from vinprim.analysis import crosscheck, extracted, kickback
from vinprim.analysis.corners import CornerError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = "comparator"
NFET = "sky130_fd_pr__nfet_01v8"

# Stimulus of the kickback bench
BITLINE_F = 100
SPLIT_V = 0.005
FALL_S = 4e-9
BENCH_START_S = 2.99e-9
BENCH_STOP_S = 4.99e-9

# Window around the falling edge, and the frequency of the capacitance runs
LEAD_S = 10e-12
SPAN_S = 100e-12
CAPACITANCE_HZ = 1e8

# The op split of C_gd and the AC total must agree this closely
SPLIT_TOLERANCE = 0.03


def load_eq5():
    spec = importlib.util.spec_from_file_location("eq5_run", ROOT / "studies" / "eq5" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


eq5 = load_eq5()


class StudyError(RuntimeError):
    """The study cannot give both figures."""


def ngspice(folder: Path, deck: str) -> str:
    print(f"kickback: ngspice {folder / deck}", flush=True)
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
class Half:
    name: str
    gate: str
    drain: str
    fingers: list[extracted.Device]
    gate_v: float = 0.0
    drain_v: float = 0.0


def find_pair(cell: extracted.Subcircuit) -> list[Half]:
    """The fingers of M1 (gate inp, drain dn) and M2 (gate inn, drain dp), each with its other diffusion on sp."""
    halves = []
    for name, gate, drain in (("m1", "inp", "dn"), ("m2", "inn", "dp")):
        fingers = extracted.cross_fingers(cell, drain=drain, gate=gate, model=NFET)
        if not fingers:
            raise StudyError(f"{cell.name}: no {NFET} finger with the gate on {gate} and a diffusion on {drain}")
        for finger in fingers:
            other = finger.source if extracted.on_net(finger.drain, drain) else finger.drain
            if not extracted.on_net(other, "sp") or not extracted.on_net(finger.terminals[3], "vss"):
                raise StudyError(f"{cell.name}: {finger.name} has its other diffusion on {other} "
                                 f"and its body on {finger.terminals[3]}, not on sp and vss")
        halves.append(Half(name, gate, drain, fingers))
    if len(halves[0].fingers) != len(halves[1].fingers):
        raise StudyError(f"{cell.name}: M1 has {len(halves[0].fingers)} fingers and M2 {len(halves[1].fingers)}")
    return halves


# Decks

def environment() -> jinja2.Environment:
    loader = jinja2.FileSystemLoader([HERE, ROOT / "studies" / "sizing"])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                              keep_trailing_newline=True)


def render(folder: Path, name: str, **context) -> None:
    (folder / name).write_text(environment().get_template(name + ".j2").render(**context))


def transient(folder: Path, corner, netlist: Path, cell: extracted.Subcircuit) -> kickback.Waveforms:
    common_mode = corner.vdd - 0.1
    render(folder, "kickback.cir", corner=corner, netlist=netlist, ports=cell.ports,
           bitline_p=round(common_mode + SPLIT_V / 2, 6), bitline_n=round(common_mode - SPLIT_V / 2, 6),
           bitline_f=BITLINE_F, q=cell.node("q"), qb=cell.node("qb"),
           dp=cell.node("dp"), dn=cell.node("dn"), sp=cell.node("sp"))
    ngspice(folder, "kickback.cir")
    return kickback.read_waveforms(folder / "waveforms.txt")


def capacitances(folder: Path, corner, halves: list[Half], source_v: float) -> dict[str, dict[str, float]]:
    keys = ("cgd", "cgs", "cgdo", "cgso", "cgg", "id")
    render(folder, "capacitance.cir", corner=corner, halves=halves, source_v=round(source_v, 6),
           frequency=CAPACITANCE_HZ, keys=keys)
    names = []
    for half in halves:
        names += [f"{half.name}_cgd_ac", f"{half.name}_cgg_ac"]
        for finger in half.fingers:
            names += [f"{half.name}_{finger.name.lower()}_{key}" for key in keys]
    values = crosscheck.read_echoed(ngspice(folder, "capacitance.cir"), names)

    figures = {}
    for half in halves:
        prefix = [f"{half.name}_{finger.name.lower()}_" for finger in half.fingers]

        # Take the drain node's side from the model's own orientation
        # BSIM4 swaps drain and source when the drain sits below the source,
        # and its charge derivatives then name sp as the drain. Both are
        # negative derivatives dQg/dV, and neither holds the overlap.
        forward = half.drain_v >= source_v
        drain_key, source_key = ("cgd", "cgs") if forward else ("cgs", "cgd")
        intrinsic = -sum(values[key + drain_key] for key in prefix)
        other_side = -sum(values[key + source_key] for key in prefix)
        overlap = sum(values[key + drain_key + "o"] for key in prefix)
        total = values[f"{half.name}_cgd_ac"]
        gate = values[f"{half.name}_cgg_ac"]
        if total <= 0 or gate <= 0:
            raise StudyError(f"{half.name}: C_gd {total!r} and C_gg {gate!r} must be positive")
        crosscheck.agree(f"{half.name} C_gd, op against AC", intrinsic + overlap, total, SPLIT_TOLERANCE)
        figures[half.name] = dict(
            forward=forward, gd_intrinsic=intrinsic, gs_intrinsic=other_side, gd_overlap=overlap, gd=total,
            gg_intrinsic=sum(values[key + "cgg"] for key in prefix), gg=gate,
            current=sum(values[key + "id"] for key in prefix),
        )
    return figures


# Summary

def summary(corner, rows: list[tuple[str, str, str]], notes: list[str]) -> str:
    width = max(len(label) for label, _, _ in rows)
    lines = [f"{label.ljust(width)}  {value} {unit}".rstrip() for label, value, unit in rows]
    return "\n".join([f"kickback hand calculation at {corner.name}", ""] + lines + [""] + notes) + "\n"


def show(value, scale: float, form: str) -> str:
    return "missing" if value is None else form.format(value * scale)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/comparator.toml"))
    parser.add_argument("--corner", default="ff_1v95_n40")
    parser.add_argument("--no-extract", action="store_true", help="use build/extracted/comparator.spice as it is")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kickback_check")
    args = parser.parse_args()
    started = time.monotonic()

    table = eq5.corners(ROOT / args.config)
    if args.corner not in table:
        print(f"kickback: unknown corner {args.corner}, one of {', '.join(table)}", file=sys.stderr)
        return 2
    corner = table[args.corner]
    out = args.out.resolve()
    folder = out / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    edge = pair = None
    halves: list[Half] = []
    source_v = None
    wiring: dict[str, float] = {}
    gate_drain = input_capacitance = hand = measured = ratio = bench = None
    status = 0
    try:
        # Extract the layout
        netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
        if not args.no_extract:
            command = ["signoff", "extract", str(args.config), CELL]
            print("kickback: running " + " ".join(command), flush=True)
            try:
                result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            except FileNotFoundError:
                raise StudyError("signoff: not found") from None
            if result.returncode != 0:
                raise StudyError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
        if not netlist.exists():
            raise StudyError(f"{netlist}: missing")
        cell = extracted.read_subcircuit(netlist.read_text(), CELL)
        halves = find_pair(cell)
        print(f"kickback: {len(halves[0].fingers)} fingers in each of M1 and M2", flush=True)

        # Read the wiring on the inputs
        for gate, drain, other in (("inp", "dn", "dp"), ("inn", "dp", "dn")):
            wiring[f"{gate}_{drain}"] = extracted.wiring(cell, gate, drain)
            wiring[f"{gate}_{other}"] = extracted.wiring(cell, gate, other)
            wiring[f"{gate}_clk"] = extracted.wiring(cell, gate, "clk")
            wiring[gate] = extracted.wiring(cell, gate)
            if wiring[gate] <= 0:
                raise StudyError(f"{cell.name}: no extracted capacitance on {gate}")

        # Run the bench's stimulus and find the edge
        models = dict(corner=corner, rescap=eq5.RESCAP,
                      combined=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined")
        render(folder, "models.spice", **models)
        waves = transient(folder, corner, netlist, cell)
        edge = kickback.falling_edge(waves, FALL_S, corner.vdd, LEAD_S, SPAN_S)
        bench = kickback.bench_kick(waves, BENCH_START_S, BENCH_STOP_S)
        measured = edge.split_change
        print(f"kickback: dp - dn steps by {1e3 * edge.drain_step:.2f} mV and the split by "
              f"{1e3 * edge.split_change:.3f} mV from {1e9 * edge.before:.3f} to {1e9 * edge.after:.3f} ns",
              flush=True)

        # Bias the pair as it stood before the edge
        for half in halves:
            half.gate_v = round(waves.at(half.gate, edge.before), 6)
            half.drain_v = round(waves.at(half.drain, edge.before), 6)
        source_v = round(waves.at("sp", edge.before), 6)
        pair = capacitances(folder, corner, halves, source_v)

        # Compare the hand figure with the simulation
        gate_drain = pair["m1"]["gd"] + wiring["inp_dn"]
        input_capacitance = pair["m1"]["gg"] + wiring["inp"]
        hand = kickback.kick(gate_drain, edge.drain_step, BITLINE_F * 1e-15, input_capacitance)
        ratio = kickback.compare(hand, measured)
    except (StudyError, CornerError, crosscheck.CrossCheckError, extracted.NetlistError,
            kickback.WaveformError) as error:
        print(f"kickback: FAIL {error}", file=sys.stderr, flush=True)
        status = 1
        ratio = kickback.ratio_or_none(hand, measured)

    bias = (halves[0].gate_v, halves[0].drain_v, source_v) if pair else (None, None, None)
    text = summary(corner, rows(edge, bias, pair, wiring, gate_drain, input_capacitance, hand, measured, ratio, bench),
                   notes(corner, edge, pair, wiring, input_capacitance))
    text += f"\n{'PASS' if status == 0 else 'FAIL'} in {time.monotonic() - started:.0f} s\n"
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return status


def rows(edge, bias, pair, wiring, gate_drain, input_capacitance, hand, measured, ratio, bench):
    device = pair["m1"] if pair else {}
    orientation = None if not device else "dn" if device["forward"] else "sp"
    return [
        ("before the edge", show(edge and edge.before, 1e9, "{:.3f}"), "ns"),
        ("peak of the drain step", show(edge and edge.after, 1e9, "{:.3f}"), "ns"),
        ("d(dp - dn)", show(edge and edge.drain_step, 1e3, "{:.2f}"), "mV"),
        ("v(inp) before the edge", show(bias[0], 1, "{:.4f}"), "V"),
        ("v(dn) before the edge", show(bias[1], 1, "{:.4f}"), "V"),
        ("v(sp) before the edge", show(bias[2], 1, "{:.4f}"), "V"),
        ("BSIM4 drain of M1", orientation or "missing", ""),
        ("M1 C_gd, intrinsic (op)", show(device.get("gd_intrinsic"), 1e15, "{:.3f}"), "fF"),
        ("M1 C_gs, intrinsic (op)", show(device.get("gs_intrinsic"), 1e15, "{:.3f}"), "fF"),
        ("M1 C_gd, overlap (op)", show(device.get("gd_overlap"), 1e15, "{:.3f}"), "fF"),
        ("M1 C_gd (AC)", show(device.get("gd"), 1e15, "{:.3f}"), "fF"),
        ("wiring inp to dn", show(wiring.get("inp_dn"), 1e15, "{:.3f}"), "fF"),
        ("C_gd_eff", show(gate_drain, 1e15, "{:.3f}"), "fF"),
        ("M1 C_gg, intrinsic (op)", show(device.get("gg_intrinsic"), 1e15, "{:.3f}"), "fF"),
        ("M1 C_gg (AC)", show(device.get("gg"), 1e15, "{:.3f}"), "fF"),
        ("wiring on inp", show(wiring.get("inp"), 1e15, "{:.3f}"), "fF"),
        ("C_in", show(input_capacitance, 1e15, "{:.3f}"), "fF"),
        ("C_bitline", f"{BITLINE_F:.1f}", "fF"),
        ("hand dV_split", show(hand, 1e3, "{:.3f}"), "mV"),
        ("measured dV_split", show(measured, 1e3, "{:.3f}"), "mV"),
        ("ratio measured / hand", show(ratio, 1, "{:.3f}"), ""),
        ("largest split change after the edge", show(edge and edge.peak_split_change, 1e3, "{:.3f}"), "mV"),
        ("bench vdiff, 2.99 to 4.99 ns", show(bench, 1e3, "{:.3f}"), "mV"),
    ]


def notes(corner, edge, pair, wiring, input_capacitance) -> list[str]:
    method = (
        "The figures come from a transient of the kickback bench's stimulus on the extracted netlist, "
        "with the corner's models composed as the equation (5) study does. The drain step and the "
        f"measured change run from {1e12 * LEAD_S:.0f} ps before the falling clock edge to the peak of "
        f"d(dp - dn) within the {1e12 * SPAN_S:.0f} ps after it. M1's capacitances come from an ngspice "
        "operating point of its fingers, biased at the gate, drain and sp voltages before the edge. The "
        "intrinsic parts are the model's charge derivatives, the overlap is its cgdo, and the totals come "
        f"from an AC run at {CAPACITANCE_HZ / 1e6:.0f} MHz. The wiring is the sum of the extracted "
        "capacitors between the pieces of the nets. C_in holds all of M1's gate capacitance and every "
        "wiring capacitor on inp, so C_gd_eff is counted in it. Note that the BSIM4 charge derivatives "
        "are not symmetric at a drain-source voltage of zero, so the C_gd of each half follows the sign "
        "of a drain-source voltage of well under a millivolt before the edge."
    )
    lines = textwrap.wrap(method, 96)
    if not (pair and edge and input_capacitance):
        return lines

    # Estimate the terms that the hand figure leaves out
    bitline = BITLINE_F * 1e-15
    other = pair["m2"]["gd"] + wiring["inn_dp"]
    other_input = pair["m2"]["gg"] + wiring["inn"]
    other_kick = kickback.kick(other, edge.drain_step, bitline, other_input)
    clock = wiring["inp_clk"] - wiring["inn_clk"]
    clock_kick = -clock * corner.vdd / (bitline + input_capacitance)
    lines += [
        "",
        "Not in the hand figure:",
        f"  M2 side: C_gd {1e15 * pair['m2']['gd']:.3f} fF with the BSIM4 drain on "
        f"{'dp' if pair['m2']['forward'] else 'sp'}, plus inn to dp wiring {1e15 * wiring['inn_dp']:.3f} fF, "
        f"gives {1e15 * other:.3f} fF",
        f"    and with C_in {1e15 * other_input:.3f} fF a hand figure of {1e3 * other_kick:.3f} mV "
        f"(ratio {edge.split_change / other_kick:.3f})",
        f"  wiring inp to dp {1e15 * wiring['inp_dp']:.3f} fF and inn to dn {1e15 * wiring['inn_dn']:.3f} fF, "
        "which couple the step with the opposite sign",
        f"  wiring inp to clk {1e15 * wiring['inp_clk']:.3f} fF and inn to clk {1e15 * wiring['inn_clk']:.3f} fF; "
        f"the falling clock moves the split by about {1e3 * clock_kick:.3f} mV through the difference",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(main())
