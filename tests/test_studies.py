"""Study measurements"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path: str):
    spec = importlib.util.spec_from_file_location(Path(path).parent.name + "_run", ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = load("studies/sizing/run.py")
mismatch = load("studies/pair_mismatch/run.py")


# Regeneration time constant

def growth(tau, peak, start=1e-9, step=0.5e-12):
    time = np.arange(0, 2e-9, step)
    split = np.where(time < start, 1e-3, 1e-3 * np.exp((time - start) / tau))
    return time, np.minimum(split, peak), start


@pytest.mark.parametrize("sign", [1, -1])
def test_tau_regen_recovers_a_known_exponential(sign):
    print("fitting a 20 ps growth, both signs")
    time, split, start = growth(20e-12, 1.0)
    assert sizing.tau_regen(time, sign * split, start) == pytest.approx(20e-12, rel=0.005)


def test_tau_regen_fails_just_short_of_the_upper_bound():
    print("a split that stops at 299 mV must fail, one that reaches 301 mV must pass")
    time, split, start = growth(20e-12, 0.299)
    with pytest.raises(RuntimeError, match="upper fit bound"):
        sizing.tau_regen(time, split, start)
    time, split, start = growth(20e-12, 0.301)
    assert sizing.tau_regen(time, split, start) == pytest.approx(20e-12, rel=0.005)


def test_tau_regen_fails_on_empty_input():
    with pytest.raises((RuntimeError, ValueError)):
        sizing.tau_regen(np.array([]), np.array([]), 0.0)


# Tracking time

def step_response(tau, change, start=0.2e-9, step=0.5e-12):
    time = np.arange(0, 1.5e-9, step)
    difference = np.where(time < start, 0.0, change * (1 - np.exp(-(time - start) / tau)))
    return time, difference, start


@pytest.mark.parametrize("change", [5e-3, -5e-3])
def test_tracking_time_of_a_first_order_step_is_its_time_constant(change):
    print("a first-order step reaches 63.2 percent at one time constant, either sense")
    time, difference, start = step_response(50e-12, change)
    measured, settled = sizing.tracking_time(time, difference, start)
    assert measured == pytest.approx(50e-12, rel=0.01)
    assert settled == pytest.approx(change, rel=1e-3)


def test_tracking_time_fails_without_a_step():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(RuntimeError):
        sizing.tracking_time(time, np.zeros_like(time), 0.2e-9)


def test_tracking_time_fails_on_empty_input():
    with pytest.raises((RuntimeError, IndexError)):
        sizing.tracking_time(np.array([]), np.array([]), 0.2e-9)


# Echoed figures

def test_echoed_reads_names_and_skips_other_lines():
    text = "Circuit: x\ntail_ua = 684.0\nnote = n/a\n"
    assert sizing.echoed(text) == {"tail_ua": 684.0}


# Mismatch coefficient

def test_avt_by_hand():
    print("offsets of +-5 mV over 1.8 um2")
    values = [5.0, -5.0] * 200
    figures = mismatch.summarise(values, 1.8)
    sigma = math.sqrt(400 * 25.0 / 399)
    assert figures["sigma"] == pytest.approx(sigma)
    assert figures["avt"] == pytest.approx(sigma * math.sqrt(1.8))
    assert figures["sigma_low"] < figures["sigma"] < figures["sigma_high"]


@pytest.mark.parametrize("values, area", [([], 1.0), ([1.0], 1.0), ([1.0, float("nan")], 1.0), ([1.0, 2.0], 0.0)])
def test_avt_refuses_garbled_input(values, area):
    with pytest.raises(ValueError):
        mismatch.summarise(values, area)


# Output stage study

stage = load("studies/output_stage/run.py")

NETLIST = ".SUBCKT output_stage vdd vss clkb outp outn q qb\nXM1 a b c d model\n.ends\n" \
          ".SUBCKT comparator vdd vss clk inp inn q qb\nXM1 outp outn sl vss model\n.ends\n"


def test_with_wiring_adds_both_capacitors_inside_the_comparator():
    print("adding the wiring stand-in to a two-subcircuit netlist")
    lines = stage.with_wiring(NETLIST, 25e-15).splitlines()
    ends = [i for i, line in enumerate(lines) if line.startswith(".ends")]
    assert lines[ends[1] - 2:ends[1]] == ["Cwiring_outp outp vss 2.5e-14", "Cwiring_outn outn vss 2.5e-14"]
    assert not any(line.startswith("Cwiring") for line in lines[:ends[0]])


@pytest.mark.parametrize("text", ["", NETLIST.replace(".SUBCKT comparator", ".SUBCKT other"),
                                  NETLIST.replace("outp outn sl", "a b sl"), NETLIST.rsplit(".ends", 1)[0]])
def test_with_wiring_refuses_a_garbled_netlist(text):
    with pytest.raises(ValueError):
        stage.with_wiring(text, 25e-15)


def clocked(levels, vdd=1.8, half=1e-9, step=1e-12, tcq=300e-12):
    """Ideal clock and q, qb that settle to each level tcq after its rising edge."""
    time = np.arange(0, (2 * len(levels) + 1) * half, step)
    clk = np.where(((time // half) % 2) == 1, vdd, 0.0)
    q = np.full(time.size, vdd / 2)
    for k, level in enumerate(levels):
        after = time >= half * (1 + 2 * k) + tcq
        q = np.where(after, {1: vdd, -1: 0.0, 0: vdd / 2}[level], q)
    return time, clk, q, vdd - q


def test_decisions_right_and_clock_to_q():
    print("three right decisions after warm-up, 300 ps each")
    time, clk, q, qb = clocked([-1, 1, -1, 1])
    results = stage.decisions(time, clk, q, qb, 1.8, 1e-9, 4)
    assert [(r["expected"], r["decided"]) for r in results] == [(1, 1), (-1, -1), (1, 1)]
    for r in results:
        assert r["tcq"] == pytest.approx(300e-12, abs=2e-12)


def test_decisions_wrong_and_undecided():
    print("a wrong and an undecided decision count as not right")
    time, clk, q, qb = clocked([-1, -1, 0, 1])
    results = stage.decisions(time, clk, q, qb, 1.8, 1e-9, 4)
    assert [r["decided"] for r in results] == [-1, 0, 1]
    assert results[0]["tcq"] is None and results[1]["tcq"] is None
    assert stage.summarize(results, 1) == (1, 2, pytest.approx(300e-12, abs=2e-12))


def test_decisions_refuse_a_run_that_ends_early():
    time, clk, q, qb = clocked([-1, 1])
    with pytest.raises(RuntimeError):
        stage.decisions(time, clk, q, qb, 1.8, 1e-9, 3)


def test_decisions_refuse_empty_input():
    empty = np.array([])
    with pytest.raises(ValueError):
        stage.decisions(empty, empty, empty, empty, 1.8, 1e-9, 3)


@pytest.mark.parametrize("order", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_summarize_takes_the_slowest(order):
    results = [{"expected": 1, "decided": 1, "tcq": order[0]}, {"expected": 1, "decided": 1, "tcq": order[1]}]
    assert stage.summarize(results, 1) == (2, 2, 200e-12)


def test_summarize_refuses_a_missing_sign():
    with pytest.raises(ValueError):
        stage.summarize([{"expected": 1, "decided": 1, "tcq": 1e-10}], -1)


def test_crossing_just_inside_and_outside_the_window():
    time = np.linspace(0, 1e-9, 1001)
    ramp = time / 1e-9
    assert stage.crossing(time, ramp, 0.5, 0.0, 0.5001e-9) == pytest.approx(0.5e-9)
    assert stage.crossing(time, ramp, 0.5, 0.0, 0.4999e-9) is None
    assert stage.crossing(time, ramp, 0.5, 0.0, 1e-9, rising=False) is None


def test_average_refuses_an_empty_window():
    time = np.linspace(0, 1e-9, 11)
    assert stage.average(time, np.ones(11), 0, 1e-9) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        stage.average(time, np.ones(11), 2e-9, 3e-9)
