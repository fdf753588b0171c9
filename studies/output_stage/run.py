"""Output stage sizing runs"""

import argparse
import importlib.util
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import subprocess

import jinja2
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent


def _load_sizing():
    spec = importlib.util.spec_from_file_location("sizing_run", HERE.parent / "sizing" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = _load_sizing()
CORNERS = sizing.CORNERS

HALF_PERIOD = 1e-9
WIRING_FF = 25.0
LOAD_FF = 5.0
# Sample the decision this long before the next rising edge
SAMPLE_BEFORE = 50e-12
PFETS = ("md2", "ms6", "ms7", "ms8", "ms9", "mn3", "mn4", "mn7", "mn8")
# sb or rb below this fraction of vdd marks the start of the StrongARM's decision
DISCHARGE = 0.9
# Core levels for the load runs, below vdd
TRACKING_DROP = 0.45
LATCHED_DROPS = (0.1, 0.8)


def with_wiring(text: str, farads: float, cell: str = "comparator") -> str:
    """Add a capacitor from outp and from outn to vss inside the comparator subcircuit."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} ")), None)
    if start is None:
        raise ValueError(f"no .subckt {cell} card")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"no .ends after .subckt {cell}")
    body = " ".join(lines[start + 1:end]).split()
    for net in ("outp", "outn"):
        if net not in body:
            raise ValueError(f"{cell} has no net {net}")
    cards = [f"Cwiring_{net} {net} vss {farads:.4g}" for net in ("outp", "outn")]
    return "\n".join(lines[:end] + cards + lines[end:]) + "\n"


def crossing(time, wave, level: float, start: float, stop: float, rising: bool | None = None) -> float | None:
    """First time in (start, stop) at which wave crosses level, linearly interpolated."""
    above = wave >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for index in changes:
        if rising is not None and above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        if t1 <= start or t0 >= stop:
            continue
        w0, w1 = wave[index], wave[index + 1]
        moment = t0 + (level - w0) / (w1 - w0) * (t1 - t0)
        if start < moment < stop:
            return float(moment)
    return None


def decisions(time, clk, q, qb, vdd: float, half_period: float, cycles: int, warmup: int = 1) -> list[dict]:
    """One entry a counted decision: expected sign, decided sign (0 when undecided) and clock-to-Q.

    Decision k is taken at the k-th rising clock edge, and the input split is
    negative for even k and positive for odd k.
    """
    if time.size < 2 or not (time.size == clk.size == q.size == qb.size):
        raise ValueError("waveforms are empty or of unequal length")
    results = []
    for k in range(warmup, cycles):
        nominal = half_period * (1 + 2 * k)
        edge = crossing(time, clk, vdd / 2, nominal - half_period / 2, nominal + half_period / 2, rising=True)
        if edge is None:
            raise RuntimeError(f"decision {k}: no rising clock edge near {nominal * 1e9:.2f} ns")
        sample = nominal + 2 * half_period - SAMPLE_BEFORE
        if sample > time[-1]:
            raise RuntimeError(f"decision {k}: the run ends before its sample at {sample * 1e9:.2f} ns")
        index = int(np.searchsorted(time, sample))
        difference = q[index] - qb[index]
        decided = int(np.sign(difference)) if abs(difference) > vdd / 2 else 0
        expected = 1 if k % 2 else -1
        tcq = None
        if decided == expected:
            moments = [crossing(time, wave, vdd / 2, edge, sample) for wave in (q, qb)]
            moments = [m for m in moments if m is not None]
            if not moments:
                raise RuntimeError(f"decision {k}: right at the sample, but q and qb never crossed vdd/2")
            tcq = min(moments) - edge
        results.append({"cycle": k, "expected": expected, "decided": decided, "tcq": tcq, "edge": edge})
    return results


def average(time, wave, start: float, stop: float) -> float:
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError("no samples in the averaging window")
    return float(np.trapezoid(wave[window], time[window]) / np.ptp(time[window]))


def summarize(results: list[dict], sign: int) -> tuple[int, int, float | None]:
    """Right decisions, all decisions and the worst clock-to-Q of one sign."""
    chosen = [r for r in results if r["expected"] == sign]
    if not chosen:
        raise ValueError(f"no decision of sign {sign}")
    right = [r for r in chosen if r["decided"] == sign]
    worst = max((r["tcq"] for r in right), default=None)
    return len(right), len(chosen), worst


def run_decide(environment, folder: Path, corner, netlist_text: str, args) -> dict:
    (folder / "comparator.spice").write_text(with_wiring(netlist_text, args.wiring * 1e-15))
    context = dict(corner=corner, half_period=HALF_PERIOD, common_mode=round(corner.vdd - 0.1, 4),
                   overdrive=args.overdrive, cycles=args.cycles, wiring_ff=args.wiring, load_ff=args.load,
                   pfets=PFETS)
    (folder / "decide.cir").write_text(environment.get_template("decide.cir.j2").render(**context))
    sizing.ngspice(folder, "decide.cir")
    data = np.loadtxt(folder / "decide.txt")
    # wrdata writes a time column before every vector
    time = data[:, 0]
    clk, q, qb, outp, outn, clkd, set_bar, reset_bar, supply = (data[:, 2 * i + 1] for i in range(9))
    pfet_current = sum(data[:, 2 * (9 + i) + 1] for i in range(len(PFETS)))

    results = decisions(time, clk, q, qb, corner.vdd, HALF_PERIOD, args.cycles)
    figures = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        right, count, worst = summarize(results, sign)
        figures[f"right_{label}"] = f"{right}/{count}"
        figures[f"tcq_{label}_ps"] = worst * 1e12 if worst is not None else float("nan")

    # clkd delay, and the core's split when the StrongARM starts to discharge sb and rb
    delays, splits = [], []
    lower = np.minimum(set_bar, reset_bar)
    for r in results:
        fire = crossing(time, clkd, corner.vdd / 2, r["edge"], r["edge"] + HALF_PERIOD, rising=True)
        start = crossing(time, lower, DISCHARGE * corner.vdd, r["edge"], r["edge"] + HALF_PERIOD, rising=False)
        if fire is None or start is None:
            raise RuntimeError(f"decision {r['cycle']}: the StrongARM never fired")
        delays.append(fire - r["edge"])
        index = int(np.searchsorted(time, start))
        splits.append(abs(outp[index] - outn[index]))
    figures["fire_ps"] = max(delays) * 1e12
    figures["split_v"] = min(splits)

    # Average over the counted cycles. ngspice gives a pfet's drain current positive when it flows from
    # source to drain, and every pfet of the stage has its source on vdd.
    start = HALF_PERIOD * (1 + 2 * results[0]["cycle"])
    stop = HALF_PERIOD * (1 + 2 * args.cycles)
    figures["stage_ua"] = average(time, pfet_current, start, stop) * 1e6
    figures["supply_ma"] = -average(time, supply, start, stop) * 1e3
    return figures


def run_load(environment, folder: Path, corner, args) -> dict:
    states = {
        "tracking": (corner.vdd, corner.vdd - TRACKING_DROP, corner.vdd - TRACKING_DROP),
        "latched": (0.0, corner.vdd - LATCHED_DROPS[0], corner.vdd - LATCHED_DROPS[1]),
    }
    figures = {}
    for state, (clkb, level_p, level_n) in states.items():
        for side in ("outp", "outn"):
            name = f"load_{state}_{side}.cir"
            context = dict(corner=corner, state=state, side=side, clkb=clkb, level_p=round(level_p, 4),
                           level_n=round(level_n, 4), frequency=args.frequency)
            (folder / name).write_text(environment.get_template("load.cir.j2").render(**context))
            values = sizing.echoed(sizing.ngspice(folder, name))
            if "farad" not in values:
                raise RuntimeError(f"{folder / name}: no capacitance printed")
            figures[f"{state}_{side}_ff"] = values["farad"] * 1e15
    figures["load_outp_ff"] = max(figures["tracking_outp_ff"], figures["latched_outp_ff"])
    figures["load_outn_ff"] = max(figures["tracking_outn_ff"], figures["latched_outn_ff"])
    return figures


def run_corner(environment, out: Path, corner, netlists: dict, args) -> dict:
    folder = out / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    context = dict(corner=corner, rescap=sizing.RESCAP,
                   combined=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined")
    (folder / "models.spice").write_text(environment.get_template("models.spice.j2").render(**context))
    (folder / "output_stage.spice").write_text(netlists["output_stage"])
    figures = run_decide(environment, folder, corner, netlists["comparator"], args)
    figures.update(run_load(environment, folder, corner, args))
    return figures


COLUMNS = (
    ("right_plus", "+5 mV", "{}"),
    ("right_minus", "-5 mV", "{}"),
    ("tcq_plus_ps", "tcq+ ps", "{:.0f}"),
    ("tcq_minus_ps", "tcq- ps", "{:.0f}"),
    ("fire_ps", "clkd ps", "{:.0f}"),
    ("split_v", "split V", "{:.3f}"),
    ("stage_ua", "stage uA", "{:.1f}"),
    ("supply_ma", "total mA", "{:.3f}"),
    ("load_outp_ff", "Cp fF", "{:.2f}"),
    ("load_outn_ff", "Cn fF", "{:.2f}"),
)


def table(results: dict) -> str:
    lines = ["corner".ljust(13) + "".join(label.rjust(11) for _, label, _ in COLUMNS)]
    for name, figures in results.items():
        lines.append(name.ljust(13) + "".join(fmt.format(figures[key]).rjust(11) for key, _, fmt in COLUMNS))
    return "\n".join(lines) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "output_stage")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--overdrive", type=float, default=5e-3)
    parser.add_argument("--cycles", type=int, default=7, help="decisions, the first of which is warm-up")
    parser.add_argument("--wiring", type=float, default=WIRING_FF, help="fF from each of outp and outn to vss")
    parser.add_argument("--load", type=float, default=LOAD_FF, help="fF on each of q and qb")
    parser.add_argument("--frequency", type=float, default=100e6, help="frequency of the load runs")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    out = args.out.resolve()
    corners = [CORNERS[name] for name in (args.corner or CORNERS)]

    # build both schematic netlists in the Hdl21 environment
    print(f"output stage: building the netlists into {out / 'netlist'}", flush=True)
    hdl_python = ROOT / ".venv-hdl21" / "bin" / "python"
    subprocess.run([str(hdl_python), "-m", "vinprim.netlist.build", str(out / "netlist")], cwd=ROOT, check=True)
    netlists = {name: (out / "netlist" / f"{name}.spice").read_text() for name in ("comparator", "output_stage")}

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([HERE, HERE.parent / "sizing"]),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True)

    def one(corner):
        print(f"output stage: {corner.name} started", flush=True)
        figures = run_corner(environment, out, corner, netlists, args)
        print(f"output stage: {corner.name} done", flush=True)
        return corner.name, figures

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(one, corners))

    text = (f"# Schematic, {args.wiring:g} fF on outp and outn, {args.load:g} fF on q and qb, "
            f"{args.overdrive * 1e3:g} mV alternating at vdd - 0.1 V, 500 MHz\n" + table(results))
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
