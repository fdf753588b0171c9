#!/usr/bin/env python3
"""Pair offset against the hand figure"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pairs as post  # noqa: E402

from vinprim.analysis.crosscheck import agree, number  # noqa: E402
from vinprim.primitives.params import SIZES  # noqa: E402

CELL = "pair_interdigitated_medium"
DEVICE = "XM1"
TOLERANCE = 0.2
DEVICE_PATH = "@m.x{cell}.x{device}.msky130_fd_pr__nfet_01v8[{value}]"


class StudyError(Exception):
    pass


def add_finger(text: str, device: str = DEVICE) -> str:
    """The netlist with one more finger of the same width on one device."""
    pattern = re.compile(rf"^({device}\s.*?\bw=)(\S+)(\s.*?\bnf=)(\d+)(.*)$", re.M | re.I)
    match = pattern.search(text)
    if not match:
        raise StudyError(f"no device {device} with w and nf in the netlist")
    width, fingers = float(match.group(2)), int(match.group(4))
    finger = width / fingers
    line = f"{match.group(1)}{round(width + finger, 4):g}{match.group(3)}{fingers + 1}{match.group(5)}"
    return text[:match.start()] + line + text[match.end():]


def header(netlists: Path, vdd: float, temp: float, process: str) -> str:
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    includes = "".join(f".include {netlists / (name + '.spice')}\n" for name in SIZES)
    return f"* pair offset second calculation\n.lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n{includes}"


def bench_body() -> str:
    lines = (ROOT / "benches" / "pairs.sp").read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"


def run(folder: Path, name: str, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", text, re.M):
        raise StudyError(f"ngspice failed on {name}: {text[-400:]}")
    return text


def operating_point(folder: Path, netlists: Path, vdd: float, temp: float, process: str) -> tuple[float, float]:
    """I_D and g_m of the n-finger device at zero input, from the unchanged netlists."""
    body = [line for line in bench_body().splitlines() if not line.lower().startswith((".dc", ".meas"))]
    probes = {value: DEVICE_PATH.format(cell=CELL, device=DEVICE.lower()[1:], value=value)
              for value in ("id", "gm")}
    control = [".control", "op"] + [f"echo op_{value} = $&{path}" for value, path in probes.items()] + [".endc", ".end"]
    text = run(folder, "operating_point", header(netlists, vdd, temp, process) + "\n".join(body + control) + "\n")
    values = {}
    for value in probes:
        match = re.search(rf"^op_{value} = (\S+)\s*$", text, re.M)
        values[value] = number(f"op_{value}", match.group(1) if match else None)
    return values["id"], values["gm"]


def calculate(folder: Path, netlists: Path, vdd: float = 1.8, temp: float = 27, process: str = "tt") -> dict:
    """The bench's offset on the copy with an added finger, and the hand figure I_D / (n g_m)."""
    changed = folder / "netlists"
    changed.mkdir(parents=True, exist_ok=True)
    for name in SIZES:
        text = (netlists / f"{name}.spice").read_text()
        (changed / f"{name}.spice").write_text(add_finger(text) if name == CELL else text)
    text = run(folder, "bench", header(changed, vdd, temp, process) + bench_body() + ".end\n")
    bench = post.offsets(text, list(SIZES))[CELL]

    current, gm = operating_point(folder, netlists, vdd, temp, process)
    fingers = SIZES[CELL].fingers
    # The wider device A on inp needs less gate voltage, so the offset is negative
    hand = -current / (fingers * gm) * 1e3
    return {"cell": CELL, "fingers": fingers, "id_ua": current * 1e6, "gm_ms": gm * 1e3,
            "hand_mv": hand, "bench_mv": bench}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the pair offset bench with I_D / (n g_m).")
    parser.add_argument("netlists", type=Path, help="folder of the schematic netlists, for example build/netlist")
    parser.add_argument("--out", type=Path, default=Path("build/pair_offset"), help="run folder")
    args = parser.parse_args(argv)
    print(f"pair offset: {CELL}, {DEVICE} from n to n + 1 fingers, tt at 1.8 V and 27 C", flush=True)
    try:
        result = calculate(args.out.resolve(), args.netlists.resolve())
        difference = agree("pair offset", result["hand_mv"], result["bench_mv"], TOLERANCE)
    except Exception as error:
        print(f"pair offset: FAIL {error}", flush=True)
        return 1
    print(f"pair offset: I_D = {result['id_ua']:.2f} uA, g_m = {result['gm_ms']:.4f} mS, n = {result['fingers']}")
    print(f"pair offset: hand {result['hand_mv']:.4f} mV, bench {result['bench_mv']:.4f} mV, "
          f"difference {100 * difference:.1f} percent", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
