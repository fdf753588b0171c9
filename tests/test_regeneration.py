"""Regeneration equations and the Fig. 8 model"""

import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from vinprim.analysis import fit, regeneration

ROOT = Path(__file__).resolve().parents[1]
R, G = 500.0, 3e-3


def load_driver():
    spec = importlib.util.spec_from_file_location("fig8_run", ROOT / "studies" / "fig8" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fig8 = load_driver()


# Argument checks

@pytest.mark.parametrize("arguments, name", [
    (dict(capacitance=0.0), "capacitance"),
    (dict(capacitance=-20e-15), "capacitance"),
    (dict(transconductance=0.0), "transconductance"),
    (dict(resistance=-500.0), "resistance"),
    (dict(inductance=-1e-12), "inductance"),
    (dict(transconductance=2e-3), "g R"),
    (dict(transconductance=1.9e-3), "g R"),
])
def test_bad_arguments_raise(arguments, name):
    print(f"calling tau_inductive with {arguments}")
    values = dict(capacitance=20e-15, transconductance=G, resistance=R, inductance=18e-9)
    values.update(arguments)
    with pytest.raises(ValueError, match=name):
        regeneration.tau_inductive(**values)
    if "inductance" not in arguments:
        del values["inductance"]
        with pytest.raises(ValueError, match=name):
            regeneration.tau_resistive(**values)


def test_g_r_just_above_one_regenerates():
    print("g R = 1.001")
    tau = regeneration.tau_resistive(20e-15, 1.001 / R, R)
    assert tau == pytest.approx(20e-15 / (0.001 / R))
    assert regeneration.tau_inductive(20e-15, 1.001 / R, R, 18e-9) > 0


def test_sizing_helper_inverts_equation_5():
    g = regeneration.transconductance_for(20e-12, 20e-15, R)
    assert g == pytest.approx(G)
    assert regeneration.tau_resistive(20e-15, g, R) == pytest.approx(20e-12)
    for arguments in ((0.0, 20e-15, R), (20e-12, -1.0, R), (20e-12, 20e-15, 0.0)):
        with pytest.raises(ValueError):
            regeneration.transconductance_for(*arguments)


# Equation (12) against equation (5)

def test_zero_inductance_is_equation_5_exactly():
    for capacitance in (20e-15, 40e-15):
        assert regeneration.tau_inductive(capacitance, G, R, 0.0) == regeneration.tau_resistive(capacitance, G, R)


@pytest.mark.parametrize("inductance", [1e-18, 1e-15, 1e-13])
def test_tiny_inductance_is_continuous(inductance):
    resistive = regeneration.tau_resistive(20e-15, G, R)
    assert regeneration.tau_inductive(20e-15, G, R, inductance) == pytest.approx(resistive, rel=1e-3)


def test_worked_example_by_hand():
    print("R = 500 ohm, g = 3 mA/V, C = 20 fF, L = 18 nH")
    # By hand: 20 fF / (3 mS - 2 mS) = 20 ps; with L, a = 500 - 2700 = -2200 ohm,
    # b = 4 x 0.5 x 18 nH / 20 fF = 1.8e6, s1 = (2200 + sqrt(4.84e6 + 1.8e6)) / 36 ns
    resistive = regeneration.tau_resistive(20e-15, G, R)
    inductive = regeneration.tau_inductive(20e-15, G, R, 18e-9)
    assert resistive == pytest.approx(20.0e-12, rel=1e-9)
    assert inductive == pytest.approx(36e-9 / (2200 + math.sqrt(6.64e6)), rel=1e-9)
    assert inductive * 1e12 == pytest.approx(7.54, abs=0.005)
    assert 100 * (1 - inductive / resistive) == pytest.approx(62.3, abs=0.05)


def test_roots_solve_the_quadratic():
    s1, s2 = regeneration.growth_roots(40e-15, G, R, 40e-9)
    alpha = R / 40e-9 - G / 40e-15
    beta = (1 - G * R) / (40e-9 * 40e-15)
    for s in (s1, s2):
        assert s * s + alpha * s + beta == pytest.approx(0, abs=1e-9 * s1 * s1)
    assert s1 > 0 > s2


# Fits

def test_fit_recovers_the_growing_root():
    print("fitting 2 exp(t / 7.5 ps) - 1.5 exp(-t / 40 ps)")
    time = np.linspace(0, 300e-12, 6001)
    values = 2e-6 * np.exp(time / 7.5e-12) - 1.5e-6 * np.exp(-time / 40e-12)
    assert 1 / fit.settled_growth(time, values) == pytest.approx(7.5e-12, rel=0.005)


def test_fit_refuses_a_record_where_the_decaying_root_lingers():
    time = np.linspace(0, 30e-12, 601)
    values = 1e-6 * np.exp(time / 7.5e-12) + 5e-6 * np.exp(-time / 40e-12)
    with pytest.raises(fit.FitError, match="died out"):
        fit.settled_growth(time, values)


def test_fit_between_bounds_takes_its_window():
    print("growth from 30 mV to 300 mV, either sign")
    time = np.linspace(0, 200e-12, 4001)
    for sign in (1, -1):
        values = sign * 1e-3 * np.exp(time / 20e-12)
        assert 1 / fit.growth_between(time, values, 0.03, 0.3) == pytest.approx(20e-12, rel=1e-3)
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.growth_between(time, np.minimum(1e-3 * np.exp(time / 20e-12), 0.299), 0.03, 0.3)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0, 1, 2], [1, 2, 4]),
    (np.linspace(0, 1, 50), np.full(50, np.nan)),
    (np.linspace(0, 1, 50), np.exp(-np.linspace(0, 1, 50))),
])
def test_fit_refuses_garbled_records(time, values):
    with pytest.raises(fit.FitError):
        fit.settled_growth(time, values)


# Summary

def point(deviation):
    return fig8.Point(20e-15, 18e-9, 1.0, 1.0 + deviation / 100)


def test_worst_deviation_first_and_last():
    print("worst point at each end of the list")
    assert fig8.worst([point(-3.0), point(1.0), point(2.0)]).deviation == pytest.approx(-3.0)
    assert fig8.worst([point(1.0), point(2.0), point(-3.0)]).deviation == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        fig8.worst([])


# Simulation failures

@pytest.mark.parametrize("content", [b"", b"Title: garbled\nNo. Variables: x\n\x00\x01"])
def test_garbled_raw_file_fails(tmp_path, content):
    raw = tmp_path / "fig8.raw"
    raw.write_bytes(content)
    with pytest.raises(fig8.SimulationError):
        fig8.read_difference(raw)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(fig8.SimulationError, match="not on PATH"):
        fig8.simulated_tau(tmp_path, 20e-15, 18e-9, ngspice="no-such-ngspice")


def test_one_fig8_point_in_ngspice(tmp_path):
    print("simulating C = 20 fF, L = 18 nH")
    simulated = fig8.simulated_tau(tmp_path / "point", 20e-15, 18e-9)
    analytic = regeneration.tau_inductive(20e-15, G, R, 18e-9)
    print(f"analytic {analytic * 1e12:.3f} ps, simulated {simulated * 1e12:.3f} ps")
    assert simulated == pytest.approx(analytic, rel=0.10)
