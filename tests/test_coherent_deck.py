"""Coherent deck on behavioural stand-ins"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "coherent.sp"

# Half the last offset bracket, 60 mV / 1024 / 2, with room for the input rounding
OFFSET_RESOLUTION_MV = 0.035

# Half the last aperture bracket, 1 ns / 512 / 2, plus the 5 ps time grid of the stand-in
APERTURE_RESOLUTION_PS = 6.0

# The stand-in's input bridge adds 1 ps before the flop
SENSE_DELAY_PS = 1.0

AMPLITUDE_LINE = "let amplitude = 0.12"


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


standin = load(ROOT / "tests" / "cases" / "coherent" / "run.py", "coherent_deck_standin")

CASES = (
    ("comparator", 1.8, 3.7, 40.0, "deck"),
    ("comparator", 1.6, 8.0, 150.0, "deck"),
    ("comparator", 1.95, -12.2, 5.0, "deck"),
    ("falling", 1.8, 3.7, 40.0, "deck"),
    ("inverted", 1.8, 3.7, 40.0, "deck"),
    ("comparator", 1.8, 3.7, 40.0, "small"),
)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coherent")
    deck = DECK.read_text()
    assert deck.count(AMPLITUDE_LINE) == 1
    decks = {"deck": deck, "small": deck.replace(AMPLITUDE_LINE, "let amplitude = 0.06")}
    results = {}
    for cell, vdd, threshold, aperture, variant in CASES:
        print(f"simulating the {variant} on the {cell} stand-in at {vdd} V, {threshold:+g} mV, {aperture:g} ps")
        name = f"{cell}_{vdd}_{threshold:+g}_{aperture:g}_{variant}"
        results[cell, vdd, threshold, aperture, variant] = standin.run(
            cell, folder / name, threshold, aperture, vdd, deck=decks[variant]
        )
    return results


def best_phase_deg(offset_mv, amplitude=0.12, reference=0.05):
    """The deck's phase search, 128 trials over one 5.625 degree step."""
    turns = np.arange(64) * 2 * math.pi / 64
    threshold = reference + offset_mv * 1e-3
    margins = []
    for trial in range(128):
        phase = trial * 2 * math.pi / 64 / 128
        margins.append(np.min(np.abs(amplitude * np.sin(phase + turns) - threshold)))
    return math.degrees(int(np.argmax(margins)) * 2 * math.pi / 64 / 128), max(margins)


def passed(result) -> dict:
    assert result["returncode"] == 0, "\n".join(result["steps"])
    assert not result["errors"], result["errors"]
    assert result["post_returncode"] == 0, result["post_output"]
    return {**result["deck"], **result["post"]}


def refused(result, message):
    assert result["returncode"] != 0
    assert "phase_deg" not in result["deck"]
    assert result["post_returncode"] is None
    assert any(message in line for line in result["steps"]), "\n".join(result["steps"])


# Measurements on a sound stand-in

@pytest.mark.parametrize(
    "vdd, threshold, aperture", [(1.8, 3.7, 40.0), (1.6, 8.0, 150.0), (1.95, -12.2, 5.0)]
)
def test_offset_and_aperture_are_found(runs, vdd, threshold, aperture):
    figures = passed(runs["comparator", vdd, threshold, aperture, "deck"])
    print(f"coherent_vos_mv {figures['coherent_vos_mv']:+.4f}, aperture_ps {figures['aperture_ps']:.2f}")
    assert figures["coherent_vos_mv"] == pytest.approx(threshold, abs=OFFSET_RESOLUTION_MV)
    assert figures["aperture_ps"] == pytest.approx(aperture - SENSE_DELAY_PS, abs=APERTURE_RESOLUTION_PS)


@pytest.mark.parametrize(
    "vdd, threshold, aperture", [(1.8, 3.7, 40.0), (1.6, 8.0, 150.0), (1.95, -12.2, 5.0)]
)
def test_record_matches_the_ideal_comparator(runs, vdd, threshold, aperture):
    figures = passed(runs["comparator", vdd, threshold, aperture, "deck"])
    print(f"ones {figures['ones']:g}, ideal_ones {figures['ideal_ones']:g}")
    assert figures["count_error"] == 0
    assert figures["wrong_decisions"] == 0
    assert figures["least_margin_mv"] >= 2


@pytest.mark.parametrize(
    "vdd, threshold, aperture, trial_phase_deg",
    [(1.8, 3.7, 40.0, 0.0), (1.6, 8.0, 150.0, 2.8125)],
)
def test_phase_with_the_largest_least_margin_wins(runs, vdd, threshold, aperture, trial_phase_deg):
    print("the best trial comes first at +3.7 mV and half way through at +8 mV")
    figures = passed(runs["comparator", vdd, threshold, aperture, "deck"])
    phase, margin = best_phase_deg(figures["coherent_vos_mv"])
    assert phase == pytest.approx(trial_phase_deg)
    assert figures["phase_deg"] == pytest.approx(phase, abs=1e-4)
    assert figures["least_margin_mv"] == pytest.approx(margin * 1e3, abs=0.1)


# Refusals

def test_stand_in_sampling_at_the_falling_edge_fails(runs):
    result = runs["falling", 1.8, 3.7, 40.0, "deck"]
    refused(result, "no sampling instant between")
    assert any("late end of the aperture bracket" in line for line in result["steps"])


def test_inverted_sense_fails(runs):
    refused(runs["inverted", 1.8, 3.7, 40.0, "deck"], "no switch point between")


def test_no_phase_with_two_millivolts_fails(runs):
    print("at 60 mV amplitude no sample can be kept 2 mV from the threshold near 54 mV")
    result = runs["comparator", 1.8, 3.7, 40.0, "small"]
    refused(result, "no phase keeps every sample 2 mV")
    assert best_phase_deg(3.7, amplitude=0.06)[1] < 2e-3


# The deck itself

def test_deck_brings_no_models_or_cells():
    lines = [line.strip().lower() for line in DECK.read_text().splitlines()]
    assert lines[0].startswith("*")
    assert not [line for line in lines if line.startswith((".lib", ".include", ".subckt", ".model"))]
    assert "xdut vdd vss clk inp inn q qb comparator" in lines
