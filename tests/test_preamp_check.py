"""Preamplifier time constant against the output admittance"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "preamp"


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


second = load(ROOT / "studies" / "preamp_check" / "second.py", "preamp_second")


def test_wiring_counts_the_other_output_twice():
    # 10 + 2 + 1.5 + 0.5 fF leave outp, 3.5 fF of them to outn, and the outp to outp capacitor is no load
    capacitance = second.wiring_capacitance((CASES / "wiring.spice").read_text())
    assert capacitance == pytest.approx((14.0 + 3.5) * 1e-15)
    assert second.wiring_capacitance((CASES / "wiring.spice").read_text(), "outn", "outp") == pytest.approx(
        (10.5 + 3.5) * 1e-15)


def test_netlist_without_output_capacitance_fails():
    with pytest.raises(second.StudyError, match="no extracted capacitance"):
        second.wiring_capacitance("* empty\n.subckt comparator vdd vss\n.ends\n")


def test_run_deck_without_cells_fails():
    with pytest.raises(second.StudyError, match="cells.spice"):
        second.admittance_deck("* run\n.param vdd=1.8\n.end\n")


def test_bench_and_admittance_agree_at_tt(tmp_path):
    missing = [tool for tool in ("signoff", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")
    views = (ROOT / "build" / "gds" / "comparator.gds", ROOT / "build" / "netlist" / "comparator.spice")
    if not all(path.exists() for path in views):
        print("writing the views with make views")
        result = subprocess.run(["make", "views"], cwd=ROOT, capture_output=True, text=True)
        print(result.stdout + result.stderr)
        if result.returncode != 0:
            pytest.fail(f"make views exited {result.returncode}")
    print("running the preamp bench and the admittance sweep on the extracted comparator")
    figures = second.check(tmp_path)
    print({name: value for name, value in figures.items()})
    difference = second.agree("preamp time constant", figures["tau"], figures["tau_admittance"], second.TOLERANCE)
    print(f"{100 * difference:.1f} percent apart")

    # Twice the admittance's figure, or half of it, would be caught
    for factor in (2.0, 0.5):
        with pytest.raises(second.CrossCheckError):
            second.agree("preamp time constant", figures["tau"], factor * figures["tau_admittance"], second.TOLERANCE)
