"""Equation (5) cross-check and the extracted netlist reader"""

import importlib.util
import math
from pathlib import Path

import pytest

from vinprim.analysis import crosscheck, extracted
from vinprim.analysis.crosscheck import CrossCheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_study():
    spec = importlib.util.spec_from_file_location("eq5_run", ROOT / "studies" / "eq5" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name: str) -> str:
    return (CASES / name).read_text()


# Ratio bounds

@pytest.mark.parametrize("ratio", [2.001, 0.499])
def test_ratio_just_outside_fails(ratio):
    print(f"tau_eq5 = 50 ps, bench = {50 * ratio} ps")
    with pytest.raises(CrossCheckError, match="outside"):
        crosscheck.compare(50.0, 50.0 * ratio)


@pytest.mark.parametrize("ratio", [1.999, 0.501, 2.0, 0.5, 1.0])
def test_ratio_inside_passes(ratio):
    print(f"tau_eq5 = 50 ps, bench = {50 * ratio} ps")
    assert crosscheck.compare(50.0, 50.0 * ratio) == pytest.approx(ratio)


@pytest.mark.parametrize("small, large, passes", [(40.0, 79.9, True), (40.0, 80.1, False)])
def test_both_orders_give_the_same_verdict(small, large, passes):
    print(f"comparing {small} and {large} ps both ways")
    for first, second in ((small, large), (large, small)):
        if passes:
            crosscheck.compare(first, second)
        else:
            with pytest.raises(CrossCheckError, match="outside"):
                crosscheck.compare(first, second)


@pytest.mark.parametrize("value", [None, "", "95.0.23", "nan", float("inf"), 0.0, -50.0, True])
def test_missing_or_bad_figure_fails(value):
    print(f"comparing 50 ps with {value!r}, both ways")
    with pytest.raises(CrossCheckError):
        crosscheck.compare(50.0, value)
    with pytest.raises(CrossCheckError):
        crosscheck.compare(value, 50.0)


# Agreement of two figures

@pytest.mark.parametrize("first, second", [(1.0, 1.031), (1.031, 1.0), (-1.0, -1.031)])
def test_agreement_just_past_the_tolerance_fails(first, second):
    with pytest.raises(CrossCheckError, match="differ"):
        crosscheck.agree("g", first, second, 0.03)


@pytest.mark.parametrize("first, second", [(1.0, 1.0309), (1.0309, 1.0)])
def test_agreement_just_inside_passes(first, second):
    assert crosscheck.agree("g", first, second, 0.03) < 0.03


@pytest.mark.parametrize("first, second", [(None, 1.0), (1.0, "x"), (0.0, 0.0), (math.nan, 1.0)])
def test_agreement_of_bad_figures_fails(first, second):
    with pytest.raises(CrossCheckError):
        crosscheck.agree("g", first, second, 0.03)


# ngspice output

def test_echoed_figures_are_read():
    values = crosscheck.read_echoed(case("eq5_echoed.txt"), ["outp_v", "x11_gm", "x11_gds"])
    assert values == {"outp_v": 1.31405, "x11_gm": 0.000179025, "x11_gds": 6.76687e-6}


@pytest.mark.parametrize("name", ["outn_v", "x11_gm", "x12_gm"])
def test_garbled_echo_fails(name):
    print(f"reading {name} from a garbled ngspice log")
    with pytest.raises(CrossCheckError, match=name):
        crosscheck.read_echoed(case("eq5_garbled.txt"), ["outp_v", name])


def test_echo_printed_twice_with_two_values_fails():
    with pytest.raises(CrossCheckError, match="twice"):
        crosscheck.read_echoed("a = 1\na = 2\n", ["a"])


def test_bench_figure_is_read():
    assert crosscheck.read_bench_figure(case("eq5_bench.txt"), "regen", "ss_1v60_125", "tau_ps") == 95.023


@pytest.mark.parametrize("text, corner, figure", [
    ("eq5_bench_error.txt", "ss_1v60_125", "tau_ps"),
    ("eq5_bench_garbled.txt", "ss_1v60_125", "tau_ps"),
    ("eq5_bench.txt", "tt_1v80_27", "tau_ps"),
    ("eq5_bench.txt", "ss_1v60_125", "tau"),
])
def test_bench_figure_missing_or_garbled_fails(text, corner, figure):
    print(f"reading {figure} at {corner} from {text}")
    with pytest.raises(CrossCheckError):
        crosscheck.read_bench_figure(case(text), "regen", corner, figure)


def test_bench_figure_printed_twice_fails():
    text = case("eq5_bench.txt") * 2
    with pytest.raises(CrossCheckError, match="2 times"):
        crosscheck.read_bench_figure(text, "regen", "ss_1v60_125", "tau_ps")


# Extracted netlist

def names(devices) -> list[str]:
    return sorted(device.name for device in devices)


def test_cross_fingers_found_in_either_orientation():
    print("reading a cell with outp and outn as ports")
    cell = extracted.read_subcircuit(case("eq5_ports_out.spice"), "comparator")
    assert names(extracted.cross_fingers(cell, "outp", "outn")) == ["X1", "X2"]
    assert names(extracted.cross_fingers(cell, "outn", "outp")) == ["X3", "X4"]
    assert names(extracted.diffusion_on(cell, "outp")) == ["X1", "X2", "X6"]
    assert names(extracted.loads(cell, "outp", "vdd")) == ["X8"]
    assert names(extracted.loads(cell, "outn", "vdd")) == ["X9"]
    assert cell.node("outp") == "outp"
    assert cell.node("sl__c1") == "xdut.sl__c1"


def test_inner_outputs_are_probed_through_the_instance():
    print("reading a cell with q and qb as ports")
    cell = extracted.read_subcircuit(case("eq5_ports_q.spice"), "comparator")
    assert cell.ports == ("vdd", "vss", "clk", "inp", "inn", "q", "qb")
    assert cell.node("outp") == "xdut.outp"
    assert names(extracted.cross_fingers(cell, "outp", "outn")) == ["X1"]
    assert names(extracted.diffusion_on(cell, "outp")) == ["X1"]
    with pytest.raises(extracted.NetlistError, match="nowhere"):
        cell.node("nowhere")


@pytest.mark.parametrize("text, message", [
    ("eq5_garbled.spice", "X2"),
    ("eq5_ports_out.spice", "no .subckt"),
])
def test_bad_netlist_fails(text, message):
    name = "comparator" if message != "no .subckt" else "latch"
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.read_subcircuit(case(text), name)


def test_netlist_without_ends_fails():
    text = case("eq5_ports_q.spice").replace(".ends comparator", "")
    with pytest.raises(extracted.NetlistError, match="ends"):
        extracted.read_subcircuit(text, "comparator")


# Study device search

def test_study_finds_both_halves_whatever_the_ports():
    study = load_study()
    for text in ("eq5_ports_out.spice", "eq5_ports_q.spice"):
        print(f"searching {text}")
        halves = study.find_devices(extracted.read_subcircuit(case(text), "comparator"))
        assert len(halves.latch["outp"]) == len(halves.latch["outn"])


def test_study_refuses_a_load_chain():
    study = load_study()
    cell = extracted.read_subcircuit(case("eq5_load_chain.spice"), "comparator")
    with pytest.raises(study.StudyError, match="load of outp"):
        study.find_devices(cell)


def test_study_refuses_an_admittance_file_it_cannot_read(tmp_path):
    study = load_study()
    path = tmp_path / "admittance.txt"
    path.write_text("1e6 -0.0006 1e6\n")
    with pytest.raises(study.StudyError):
        study.admittance(path)
    with pytest.raises(study.StudyError, match="missing"):
        study.admittance(tmp_path / "none.txt")
