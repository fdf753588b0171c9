#!/usr/bin/env python3
"""Bitcell margins against noise sources and transient writes"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

TILE = "bitcell_tile_small"
CELL_INSTANCE = "Xcell_r0_c0"
NOISE_STEP = 5e-3
WRITE_STEP = 10e-3
WRITE_TIME = 50e-9
FLAT_PROBES = {"xdut.xcell_r0_c0_qb": "xdut.xcell_r0_c0.qb", "xdut.xcell_r0_c0_q": "xdut.xcell_r0_c0.q"}


class StudyError(Exception):
    pass


def header(netlist: Path, title: str, vdd: float, temp: float, process: str) -> str:
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f"* {title}\n.lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n.include {netlist}\n"


def run(folder: Path, name: str, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", text, re.M):
        raise StudyError(f"ngspice failed on {name}: {text[-400:]}")
    return text


def bench_body() -> str:
    """The bitcell bench with its probes on the schematic's hierarchical names."""
    lines = (ROOT / "benches" / "bitcell.sp").read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"
    for flat, nested in FLAT_PROBES.items():
        body = body.replace(flat, nested)
    return body


def bench(folder: Path, netlist: Path, vdd: float, temp: float, process: str) -> dict:
    """The bench's two figures, the width of each lobe by state, and the flip level of each write case."""
    text = run(folder, "bench", header(netlist, "bitcell bench on the schematic", vdd, temp, process)
               + bench_body() + ".end\n")
    figures = {}
    for name in ("read_snm_mv", "write_margin_mv"):
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise StudyError(f"the bench printed no {name}")
        figures[name] = float(match.group(1))
    lobes = re.findall(r"^bitcell: the lobe about u = (\S+) mV is (\S+) mV wide", text, re.M)
    if len(lobes) != 2:
        raise StudyError(f"the bench printed {len(lobes)} lobes, expected 2")
    # A lobe about positive u holds q above qb, so it is the margin of a stored 1
    figures["lobes_mv"] = {int(float(centre) > 0): float(width) for centre, width in lobes}
    if set(figures["lobes_mv"]) != {0, 1}:
        raise StudyError("both lobes lie on one side of u = 0")
    cases = re.findall(r"^bitcell: write case (\d), port b (\d), stored (\d), flips below (\S+) mV", text, re.M)
    if len(cases) != 4:
        raise StudyError(f"the bench printed {len(cases)} write cases, expected 4")
    figures["writes_mv"] = [(int(port), int(stored), float(level)) for _, port, stored, level in cases]
    return figures


def noisy_netlist(text: str) -> str:
    """The tile with series noise sources in the loop of cell (0, 0): qb + noise into PU1 and PD1,
    q - noise into PU2 and PD2, so a positive noise pushes a stored 1 towards 0."""
    match = re.search(r"^\.SUBCKT (\S+_bitcell) (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise StudyError("the netlist has no bitcell subcircuit")
    name, ports, body = match.group(1), match.group(2), match.group(3)
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0] in ("XPU1", "XPD1"):
            if words[2] != "qb":
                raise StudyError(f"{words[0]} has its gate on {words[2]}, expected qb")
            words[2] = "qb_seen"
        elif words and words[0] in ("XPU2", "XPD2"):
            if words[2] != "q":
                raise StudyError(f"{words[0]} has its gate on {words[2]}, expected q")
            words[2] = "q_seen"
        lines.append(" ".join(words))
    sources = ["vnoise_one qb_seen qb dc {noise}", "vnoise_two q_seen q dc {-noise}"]
    noisy = "\n".join([f".SUBCKT {name}_noisy {ports}"] + sources + [line for line in lines if line] + [".ends", ""])
    tile = re.compile(rf"^({CELL_INSTANCE}\s.*\s){name}\s*$", re.M)
    if not tile.search(text):
        raise StudyError(f"the tile has no instance {CELL_INSTANCE} of {name}")
    return noisy + tile.sub(lambda m: f"{m.group(1)}{name}_noisy", text)


def keeps(text: str, stored: int, vdd: float) -> bool:
    """Whether the printed q - qb still holds the stored value."""
    match = re.search(r"^kept = (\S+)", text, re.M)
    if not match:
        raise StudyError("the run printed no q - qb")
    kept = float(match.group(1))
    return kept > vdd / 2 if stored else kept < -vdd / 2


def holds_under_noise(folder: Path, netlist: Path, stored: int, noise: float, vdd: float, temp: float,
                      process: str) -> bool:
    """Whether cell (0, 0) keeps its stored value with both ports reading and the given noise in its loop."""
    high, low = (vdd, 0.0) if stored else (0.0, vdd)
    deck = header(netlist, "bitcell under series noise", vdd, temp, process) + f"""\
.param noise = {noise if stored else -noise}
vdd vdd 0 {{vdd}}
vss vss 0 0
vwla wla 0 {{vdd}}
vwlb wlb 0 {{vdd}}
vbl bl 0 {{vdd}}
xdut bl bl bl bl bl bl bl bl wla wlb vdd vss {TILE}
.nodeset v(xdut.xcell_r0_c0.q)={high} v(xdut.xcell_r0_c0.qb)={low}
.control
op
let kept = v(xdut.xcell_r0_c0.q) - v(xdut.xcell_r0_c0.qb)
echo "kept = $&kept"
.endc
.end
"""
    return keeps(run(folder, f"noise_{stored}_{noise * 1e3:.1f}", deck), stored, vdd)


def holds_a_write(folder: Path, netlist: Path, port_b: int, stored: int, level: float, vdd: float, temp: float,
                  process: str) -> bool:
    """Whether cell (0, 0) keeps its stored value while one bitline of one port sits at the given level."""
    high, low = (vdd, 0.0) if stored else (0.0, vdd)
    lines = {"bla": vdd, "bla_b": vdd, "blb_b": vdd, "blb": vdd}
    pulled = ("blb" if port_b else "bla") + ("" if stored else "_b")
    lines[pulled] = level
    wordline = "wlb" if port_b else "wla"
    other = "wla" if port_b else "wlb"
    sources = "".join(f"v{name} {name} 0 {value}\n" for name, value in lines.items())
    deck = header(netlist, "bitcell transient write", vdd, temp, process) + f"""\
vdd vdd 0 {{vdd}}
vss vss 0 0
{sources}v{wordline} {wordline} 0 pwl(0 0 0.1n 0 0.15n {{vdd}})
v{other} {other} 0 0
xdut bla bla_b blb_b blb vdd vdd vdd vdd wla wlb vdd vss {TILE}
.ic v(xdut.xcell_r0_c0.q)={high} v(xdut.xcell_r0_c0.qb)={low}
.control
tran 20p {WRITE_TIME} 0 100p
let last = length(time) - 1
let kept = v(xdut.xcell_r0_c0.q)[last] - v(xdut.xcell_r0_c0.qb)[last]
echo "kept = $&kept"
.endc
.end
"""
    return keeps(run(folder, f"write_{port_b}_{stored}_{level * 1e3:.1f}", deck), stored, vdd)


def check(folder: Path, netlists: Path, vdd: float = 1.8, temp: float = 27, process: str = "tt") -> dict:
    """Run the bench on the schematic, then every noise and write case about its figures."""
    netlist = netlists / f"{TILE}.spice"
    figures = bench(folder, netlist, vdd, temp, process)
    noisy = folder / "noisy.spice"
    noisy.write_text(noisy_netlist(netlist.read_text()))
    results = []
    for stored, width_mv in sorted(figures["lobes_mv"].items()):
        for step in (-NOISE_STEP, NOISE_STEP):
            noise = width_mv * 1e-3 + step
            held = holds_under_noise(folder, noisy, stored, noise, vdd, temp, process)
            results.append(("noise", stored, None, noise, held, step < 0))
    for port_b, stored, level_mv in figures["writes_mv"]:
        for step in (-WRITE_STEP, WRITE_STEP):
            level = level_mv * 1e-3 + step
            held = holds_a_write(folder, netlist, port_b, stored, level, vdd, temp, process)
            results.append(("write", stored, port_b, level, held, step > 0))
    return {"figures": figures, "results": results}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check the bitcell bench's margins with noise sources and writes.")
    parser.add_argument("netlists", type=Path, help="folder of the schematic netlists, for example build/netlist")
    parser.add_argument("--out", type=Path, default=Path("build/bitcell_check"), help="run folder")
    args = parser.parse_args(argv)
    print(f"bitcell check: {TILE} schematic, cell (0, 0), tt at 1.8 V and 27 C", flush=True)
    try:
        outcome = check(args.out.resolve(), args.netlists.resolve())
    except (StudyError, OSError, subprocess.SubprocessError) as error:
        print(f"bitcell check: FAIL {error}", flush=True)
        return 1
    figures = outcome["figures"]
    print(f"bitcell check: read margin {figures['read_snm_mv']:.2f} mV, lobes {figures['lobes_mv']}, "
          f"write margin {figures['write_margin_mv']:.2f} mV", flush=True)
    wrong = 0
    for kind, stored, port_b, level, held, expected in outcome["results"]:
        where = f"stored {stored}" + ("" if port_b is None else f", port {'b' if port_b else 'a'}")
        state = "holds" if held else "flips"
        mark = "as expected" if held == expected else "WRONG"
        wrong += held != expected
        print(f"bitcell check: {kind} at {level * 1e3:.2f} mV, {where}: {state}, {mark}", flush=True)
    print(f"bitcell check: {wrong} of {len(outcome['results'])} cases wrong", flush=True)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
