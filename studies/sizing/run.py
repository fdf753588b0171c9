"""Comparator sanity runs"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np

from vinprim.analysis.corners import Corner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_1v80_27", "tt", 1.8, 27, "nom", "nom"),
        Corner("ss_1v60_125", "ss", 1.6, 125, "high", "high"),
        Corner("ss_1v60_n40", "ss", 1.6, -40, "high", "high"),
        Corner("ff_1v95_n40", "ff", 1.95, -40, "low", "low"),
        Corner("ff_1v95_125", "ff", 1.95, 125, "low", "low"),
    )
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

HALF_PERIOD = 1e-9
STEP_AT = 0.2e-9


def ngspice(folder: Path, deck: str) -> str:
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"{folder / deck}: ngspice failed, see its log")
    return result.stdout


def echoed(text: str) -> dict[str, float]:
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                values[fields[0]] = float(fields[2])
            except ValueError:
                pass
    return values


def tau_regen(time, difference, start, low=0.03, high=0.3) -> float:
    """Inverse log slope of the split while its magnitude grows from low to high."""
    magnitude = np.abs(difference)
    after = time >= start
    first_high = np.argmax(after & (magnitude >= high))
    if not (after & (magnitude >= high)).any():
        raise RuntimeError("the split never reached the upper fit bound")
    window = after & (magnitude >= low) & (np.arange(time.size) <= first_high)
    last_low = np.nonzero(after[:first_high] & (magnitude[:first_high] < low))[0]
    if last_low.size:
        window &= np.arange(time.size) > last_low[-1]
    if window.sum() < 5:
        raise RuntimeError("too few points between the fit bounds")
    slope, _ = np.polyfit(time[window], np.log(magnitude[window]), 1)
    return 1.0 / slope


def tracking_time(time, difference, start) -> tuple[float, float]:
    """Time to 63 percent of the final change after the input step, and that change."""
    before = difference[time < start][-1]
    final = difference[-1]
    change = final - before
    # Refuse a flat response, which would otherwise cross its own target at once
    if change == 0 or not np.isfinite(change):
        raise RuntimeError("the tracking step did not move the outputs")
    target = before + 0.632 * change
    crossed = (time > start) & ((difference - target) * np.sign(change) >= 0)
    if not crossed.any():
        raise RuntimeError("the tracking step never reached 63 percent")
    return float(time[np.argmax(crossed)] - start), float(change)


def run_corner(environment, out: Path, corner: Corner, netlist: Path, args) -> dict[str, float]:
    folder = out / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    context = dict(
        corner=corner,
        combined=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined",
        rescap=RESCAP,
        netlist=netlist,
        common_mode=round(corner.vdd - 0.1, 4),
        low_common_mode=round(corner.vdd - 0.15, 4),
        step=args.step,
        step_at=STEP_AT,
        overdrive=args.overdrive,
        half_period=HALF_PERIOD,
        cycles=args.cycles,
    )
    for name in ("models.spice", "track.cir", "clocked.cir"):
        (folder / name).write_text(environment.get_template(name + ".j2").render(**context))

    # tracking operating point and step
    figures = echoed(ngspice(folder, "track.cir"))
    track = np.loadtxt(folder / "track.txt")
    figures["track_ps"], change = tracking_time(track[:, 0], track[:, 1], STEP_AT)
    figures["gain"] = change / args.step

    # clocked run
    ngspice(folder, "clocked.cir")
    data = np.loadtxt(folder / "clocked.txt")
    time, outp, outn, current = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    difference = outp - outn
    figures["tau_ps"] = tau_regen(time, difference, HALF_PERIOD) * 1e12
    end_of_latch = np.argmin(np.abs(time - (2 * HALF_PERIOD - 30e-12)))
    figures["swing_v"] = float(abs(difference[end_of_latch]))
    # average over whole clock cycles after the warm-up
    settled = (time >= HALF_PERIOD * (1 + 2 * args.warmup)) & (time <= HALF_PERIOD * (1 + 2 * args.cycles))
    figures["average_ma"] = float(-np.trapezoid(current[settled], time[settled]) / np.ptp(time[settled]) * 1e3)

    figures["track_ps"] *= 1e12
    for key in ("tail_ua", "reference_ua", "low_tail_ua", "latch_id", "input_id"):
        figures[key] *= 1e6 if key.endswith("_ua") else 1.0
    figures["supply_ua"] *= -1e6
    return figures


COLUMNS = (
    ("tail_ua", "tail uA", "{:.0f}"),
    ("reference_ua", "ref uA", "{:.1f}"),
    ("average_ma", "avg mA", "{:.3f}"),
    ("swing_v", "swing V", "{:.3f}"),
    ("tau_ps", "tau ps", "{:.1f}"),
    ("track_ps", "track ps", "{:.1f}"),
    ("gain", "gain", "{:.2f}"),
    ("tail_v", "tail V", "{:.3f}"),
    ("low_tail_v", "tail@-0.15 V", "{:.3f}"),
    ("low_tail_ua", "I@-0.15 uA", "{:.0f}"),
    ("bias_v", "bias V", "{:.3f}"),
    ("latch_gm", "gm3 mS", "{:.3f}"),
)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--overdrive", type=float, default=5e-3)
    parser.add_argument("--step", type=float, default=5e-3)
    parser.add_argument("--cycles", type=int, default=6)
    parser.add_argument("--warmup", type=int, default=1, help="cycles left out of the average current")
    args = parser.parse_args()
    out = args.out.resolve()
    corners = [CORNERS[name] for name in (args.corner or CORNERS)]

    # build the schematic netlist in the Hdl21 environment
    print(f"sizing: building the netlist into {out / 'netlist'}", flush=True)
    hdl_python = ROOT / ".venv-hdl21" / "bin" / "python"
    subprocess.run([str(hdl_python), "-m", "vinprim.netlist.build", str(out / "netlist")], cwd=ROOT, check=True)
    netlist = out / "netlist" / "comparator.spice"

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined, trim_blocks=True
    )
    results = {}
    for corner in corners:
        print(f"sizing: {corner.name}", flush=True)
        results[corner.name] = run_corner(environment, out, corner, netlist, args)
        figures = results[corner.name]
        print(
            "  " + "  ".join(f"{label} {fmt.format(figures[key] * (1e3 if key == 'latch_gm' else 1))}" for key, label, fmt in COLUMNS),
            flush=True,
        )

    # write the table
    header = "corner".ljust(13) + "".join(label.rjust(13) for _, label, _ in COLUMNS)
    lines = [header]
    for name, figures in results.items():
        lines.append(
            name.ljust(13)
            + "".join(fmt.format(figures[key] * (1e3 if key == "latch_gm" else 1)).rjust(13) for key, _, fmt in COLUMNS)
        )
    table = "\n".join(lines) + "\n"
    (out / "summary.txt").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
