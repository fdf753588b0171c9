"""Kickback hand calculation and its comparison"""

import importlib.util
import math
from pathlib import Path

import pytest

from vinprim.analysis import extracted, kickback
from vinprim.analysis.crosscheck import CrossCheckError
from vinprim.analysis.kickback import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_study():
    spec = importlib.util.spec_from_file_location("kickback_run", ROOT / "studies" / "kickback_check" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell(name: str) -> extracted.Subcircuit:
    return extracted.read_subcircuit((CASES / name).read_text(), "comparator")


# Ratio bounds

@pytest.mark.parametrize("ratio", [2.001, 0.499])
def test_ratio_just_outside_fails(ratio):
    print(f"hand -10 mV, measured {-10 * ratio} mV")
    with pytest.raises(CrossCheckError, match="outside"):
        kickback.compare(-10e-3, -10e-3 * ratio)


@pytest.mark.parametrize("ratio", [1.999, 0.501, 2.0, 0.5, 1.0])
def test_ratio_inside_passes(ratio):
    print(f"hand -10 mV, measured {-10 * ratio} mV")
    assert kickback.compare(-10e-3, -10e-3 * ratio) == pytest.approx(ratio)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("small, large, passes", [(8e-3, 15.99e-3, True), (8e-3, 16.01e-3, False)])
def test_both_orders_give_the_same_verdict(sign, small, large, passes):
    print(f"comparing {sign * small} and {sign * large} V both ways")
    for hand, measured in ((small, large), (large, small)):
        if passes:
            kickback.compare(sign * hand, sign * measured)
        else:
            with pytest.raises(CrossCheckError, match="outside"):
                kickback.compare(sign * hand, sign * measured)


@pytest.mark.parametrize("hand, measured", [(-10e-3, 10e-3), (10e-3, -10e-3), (-10e-3, 1e-9)])
def test_opposite_signs_fail(hand, measured):
    print(f"hand {hand} V against measured {measured} V")
    with pytest.raises(CrossCheckError, match="opposite signs"):
        kickback.compare(hand, measured)


@pytest.mark.parametrize("value", [None, "", "-17.6.3", "nan", float("-inf"), 0.0, True, "x"])
def test_missing_or_bad_figure_fails(value):
    print(f"comparing -10 mV with {value!r}, both ways")
    with pytest.raises(CrossCheckError):
        kickback.compare(-10e-3, value)
    with pytest.raises(CrossCheckError):
        kickback.compare(value, -10e-3)


# Hand figure

def test_kick_opposes_the_drain_step():
    assert kickback.kick(5e-15, 0.4, 100e-15, 20e-15) == pytest.approx(-5 * 0.4 / 120)
    assert kickback.kick(5e-15, -0.4, 100e-15, 20e-15) == pytest.approx(5 * 0.4 / 120)


@pytest.mark.parametrize("terms", [
    (None, 0.4, 100e-15, 20e-15),
    (5e-15, "step", 100e-15, 20e-15),
    (0.0, 0.4, 100e-15, 20e-15),
    (5e-15, 0.4, -100e-15, 20e-15),
    (5e-15, 0.4, 100e-15, math.nan),
])
def test_kick_with_a_bad_term_fails(terms):
    print(f"terms {terms}")
    with pytest.raises(CrossCheckError):
        kickback.kick(*terms)


# Waveforms

def test_edge_is_read_from_the_waveforms():
    waves = kickback.read_waveforms(CASES / "kickback_waves.txt")
    edge = kickback.falling_edge(waves, 4e-9, 1.8, 10e-12, 100e-12)
    assert edge.before == pytest.approx(3.99e-9)
    assert edge.after == pytest.approx(4.04e-9)
    assert edge.drain_step == pytest.approx(0.4)
    assert edge.split_change == pytest.approx(-10e-3)
    assert kickback.bench_kick(waves, 2.99e-9, 4.99e-9) == pytest.approx(10e-3)


@pytest.mark.parametrize("name, message", [
    ("kickback_waves_garbled.txt", "cannot read"),
    ("kickback_waves_short_row.txt", "fields"),
    ("kickback_waves_no_sp.txt", "header"),
    ("kickback_waves_time.txt", "increase"),
    ("kickback_waves_nan.txt", "finite"),
    ("kickback_waves_empty.txt", "empty"),
    ("kickback_waves_none.txt", "missing"),
])
def test_garbled_waveform_file_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(WaveformError, match=message):
        kickback.read_waveforms(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("kickback_waves_clock_low.txt", "not high"),
    ("kickback_waves_cut.txt", "do not hold"),
])
def test_waveforms_without_the_edge_fail(name, message):
    print(f"finding the edge in {name}")
    waves = kickback.read_waveforms(CASES / name)
    with pytest.raises(WaveformError, match=message):
        kickback.falling_edge(waves, 4e-9, 1.8, 10e-12, 100e-12)


# Extracted wiring

def test_wiring_sums_the_pieces_of_both_nets():
    pair = cell("kickback_pair.spice")
    assert extracted.wiring(pair, "inp", "dn") == pytest.approx(3e-16)
    assert extracted.wiring(pair, "inp", "dp") == pytest.approx(5e-17)
    assert extracted.wiring(pair, "inn", "dp") == pytest.approx(1.5e-16)
    assert extracted.wiring(pair, "inp") == pytest.approx(17.5e-16)


def test_garbled_capacitor_fails():
    with pytest.raises(extracted.NetlistError, match="C5"):
        cell("kickback_pair_garbled_cap.spice")


def test_study_finds_both_halves():
    study = load_study()
    halves = study.find_pair(cell("kickback_pair.spice"))
    assert [sorted(finger.name for finger in half.fingers) for half in halves] == [["X1", "X2"], ["X3", "X4"]]


@pytest.mark.parametrize("name, message", [
    ("kickback_pair_tail.spice", "not on sp"),
    ("kickback_pair_unequal.spice", "M1 has 2 fingers and M2 1"),
])
def test_study_refuses_a_pair_it_does_not_expect(name, message):
    study = load_study()
    with pytest.raises(study.StudyError, match=message):
        study.find_pair(cell(name))
