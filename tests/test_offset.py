"""Offset deck on behavioural stand-ins"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"

# Half the last bracket, 60 mV / 1024 / 2, with room for the input rounding
RESOLUTION_MV = 0.035


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


standin = load(ROOT / "tests" / "cases" / "offset" / "run.py", "offset_standin")

CASES = (
    ("comparator", 1.8, 3.7),
    ("comparator", 1.8, -12.2),
    ("comparator", 1.6, -12.2),
    ("comparator", 1.95, 3.7),
    ("comparator", 1.8, 29.97),
    ("comparator", 1.8, 30.03),
    ("comparator", 1.8, -29.97),
    ("comparator", 1.8, -30.03),
    ("comparator", 1.8, 40.0),
    ("comparator", 1.8, -45.0),
    ("inverted", 1.8, 3.7),
    ("slow", 1.6, -12.2),
    ("coldstart", 1.8, 3.7),
    ("coldstart", 1.8, -12.2),
    ("undecided", 1.8, 3.7),
)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    results = {}
    for cell, vdd, threshold in CASES:
        print(f"simulating the deck on the {cell} stand-in at {vdd} V, threshold {threshold:+g} mV")
        results[cell, vdd, threshold] = standin.run(cell, folder / f"{cell}_{vdd}_{threshold:+g}", threshold, vdd)
    return results


def found(result) -> float:
    assert result["returncode"] == 0, "\n".join(result["steps"])
    assert not result["errors"], result["errors"]
    assert list(result["figures"]) == ["vos_mv"]
    return result["figures"]["vos_mv"]


def refused(result):
    assert result["returncode"] != 0
    assert "vos_mv" not in result["figures"]
    assert any("no switch point" in line for line in result["steps"])


# Thresholds inside the bracket

@pytest.mark.parametrize("vdd, threshold", [(1.8, 3.7), (1.8, -12.2), (1.6, -12.2), (1.95, 3.7)])
def test_finds_the_threshold(runs, vdd, threshold):
    vos = found(runs["comparator", vdd, threshold])
    print(f"threshold {threshold:+.2f} mV at {vdd} V, vos_mv {vos:+.4f}")
    assert vos == pytest.approx(threshold, abs=RESOLUTION_MV)


def test_sign_follows_the_threshold(runs):
    assert found(runs["comparator", 1.8, 3.7]) > 0
    assert found(runs["comparator", 1.8, -12.2]) < 0


def test_ten_halvings_for_a_threshold_inside(runs):
    result = runs["comparator", 1.8, -12.2]
    assert len(result["steps"]) == 10
    splits = [float(re.search(r"split (\S+) V", line).group(1)) for line in result["steps"]]
    assert splits[0] == 0
    assert max(abs(split) for split in splits) == pytest.approx(0.015)


# The ends of the bracket

@pytest.mark.parametrize("threshold", [29.97, -29.97])
def test_threshold_just_inside_an_end(runs, threshold):
    result = runs["comparator", 1.8, threshold]
    vos = found(result)
    assert vos == pytest.approx(threshold, abs=RESOLUTION_MV)
    print(f"{len(result['steps'])} decisions, the last at the end of the bracket")
    assert len(result["steps"]) == 11


@pytest.mark.parametrize("threshold", [30.03, -30.03, 40.0, -45.0])
def test_threshold_outside_the_bracket_fails(runs, threshold):
    result = runs["comparator", 1.8, threshold]
    refused(result)
    side = "high" if threshold > 0 else "low"
    assert any(f"at the {side} end" in line for line in result["steps"])


# Faulty stand-ins

def test_inverted_sense_fails(runs):
    refused(runs["inverted", 1.8, 3.7])


def test_outputs_off_the_rails_fail(runs):
    result = runs["undecided", 1.8, 3.7]
    refused(result)
    assert any("not on opposite rails" in line for line in result["steps"])


def test_slow_outputs_are_read_after_they_settle(runs):
    assert found(runs["slow", 1.6, -12.2]) == pytest.approx(-12.2, abs=RESOLUTION_MV)


@pytest.mark.parametrize("threshold", [3.7, -12.2])
def test_first_decision_of_each_step_is_not_read(runs, threshold):
    print("the stand-in decides low on its first edge of every transient")
    assert found(runs["coldstart", 1.8, threshold]) == pytest.approx(threshold, abs=RESOLUTION_MV)


# The deck itself

def test_deck_brings_no_models_or_cells():
    lines = [line.strip().lower() for line in DECK.read_text().splitlines()]
    assert lines[0].startswith("*")
    assert not [line for line in lines if line.startswith((".lib", ".include", ".subckt", ".model"))]
    assert "xdut vdd vss clk inp inn q qb comparator" in lines
