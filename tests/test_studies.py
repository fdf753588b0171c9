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
