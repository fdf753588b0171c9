"""Column kickback and bitline capacitance studies"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from vinprim.regfile import pattern

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kickback = load(ROOT / "studies" / "column_kickback" / "run.py", "column_kickback")
capacitance = load(ROOT / "studies" / "column_capacitance" / "run.py", "column_capacitance")

DECK = """* column
xchain_a clk sensea vdd vss regfile_delay_chain
xchain_b clk senseb vdd vss regfile_delay_chain
wrdata column.txt v(clk) v(sensea)
"""


def test_quiet_deck_holds_both_sense_edges_low():
    quiet = kickback.variant(DECK, True)
    assert "xchain_a 0 sensea" in quiet and "xchain_b 0 senseb" in quiet
    assert "wrdata kick.txt v(clk)" in quiet
    live = kickback.variant(DECK, False)
    assert "xchain_a clk sensea" in live


def test_deck_without_a_chain_on_clk_fails():
    with pytest.raises(kickback.StudyError, match="xchain_b"):
        kickback.variant(DECK.replace("xchain_b clk", "xchain_b clkx"), True)


def record(path: Path, kicks: dict[tuple[int, str], float], step=5e-12) -> Path:
    """Flat bitlines, with each named read's split raised by its kick 100 ps after its sense edge."""
    stop = (len(pattern.PATTERN) + 0.5) * pattern.PERIOD
    time = np.arange(0, int(round(stop / step)) + 1) * step + 1e-16
    waves = {name: np.zeros_like(time) for name in kickback.PROBES}
    waves["clk"] = np.full_like(time, VDD)
    for read in pattern.reads():
        sense = pattern.rising_edge(read.cycle) + 0.8e-9
        on = (time >= sense) & (time < pattern.rising_edge(read.cycle) + pattern.PERIOD / 2)
        waves[f"sense{read.port}"] = np.where(on, VDD, waves[f"sense{read.port}"])
        waves[f"xdut.xcomparator_{read.port}_outp"] = np.where(on, VDD, waves[f"xdut.xcomparator_{read.port}_outp"])
        bump = kicks.get((read.cycle, read.port), 0.0)
        waves[f"bl{read.port}_0"] += np.where(on & (time >= sense + 100e-12), bump, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in kickback.PROBES]) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[name] for name in kickback.PROBES]), fmt="%.9e")
    return path


@pytest.mark.parametrize("order", [(0.02, 0.05), (0.05, 0.02)])
def test_kick_is_the_difference_from_the_quiet_run(tmp_path, order):
    first, second = pattern.reads()[0], pattern.reads()[3]
    live = record(tmp_path / "live.txt", {(first.cycle, first.port): order[0], (second.cycle, second.port): order[1]})
    quiet = record(tmp_path / "quiet.txt", {})
    rows = kickback.kicks(live, quiet)
    largest = max(rows, key=lambda row: row["kick_mv"])
    print(f"largest kick {largest['kick_mv']:.2f} mV at {largest['peak_ps']:.0f} ps")
    assert largest["kick_mv"] == pytest.approx(50.0, abs=0.1)
    assert largest["peak_ps"] == pytest.approx(100, abs=6)
    assert all(row["decided_ps"] < 6 for row in rows)


def test_capacitance_from_the_susceptance(tmp_path):
    # 40 fF at 100 MHz has a susceptance of 2 pi 1e8 40e-15
    frequencies = [5e7, 1e8, 1.5e8]
    lines = [f"{f:.6e} 1e-9 {f:.6e} {2 * math.pi * f * 40e-15:.6e}" for f in frequencies]
    path = tmp_path / "admittance.txt"
    path.write_text("\n".join(lines) + "\n")
    assert capacitance.capacitance(path) == pytest.approx(40e-15, rel=1e-6)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text("1e8 1e-9 1e8 2.5e-5\n")
    with pytest.raises(capacitance.StudyError):
        capacitance.capacitance(path)


def test_capacitance_deck_drives_one_line():
    text = capacitance.deck("* header\n", "blb_b")
    assert "iac 0 blb_b dc 0 ac 1" in text
    assert text.count("rhold_") == 4
