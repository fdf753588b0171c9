"""Pair offset bench"""

import importlib.util
import sys
from pathlib import Path

import pytest

from vinprim.analysis.crosscheck import CrossCheckError, agree
from vinprim.primitives.params import SIZES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pairs"


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load(ROOT / "benches" / "pairs.py", "pairs_post")
deck_writer = load(ROOT / "benches" / "pairs_deck.py", "pairs_deck")
second = load(ROOT / "studies" / "pair_offset" / "second.py", "pair_second")


# Post script

def test_every_cell_in_millivolts_and_in_order():
    print("reading a log with all nine offsets")
    figures = post.offsets((CASES / "run.log").read_text(), list(SIZES))
    assert list(figures) == list(SIZES)
    assert figures["pair_interdigitated_small"] == pytest.approx(0.12)
    assert figures["pair_common_centroid_medium"] == pytest.approx(-0.99)
    assert figures["pair_common_centroid_large"] == pytest.approx(1.01)
    assert figures["cross_coupled_small"] == pytest.approx(-1.01)


@pytest.mark.parametrize("case, message", [
    ("run_missing_cell.log", "no vos_CELL measure for cross_coupled_large"),
    ("run_twice.log", "printed twice"),
    ("run_garbled.log", "not a number"),
    ("run_failed.log", "not a number"),
    ("run_unknown_cell.log", "unknown cell"),
])
def test_bad_log_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(post.BenchError, match=message):
        post.offsets((CASES / case).read_text(), list(SIZES))


def test_main_prints_one_line_a_cell(capsys):
    print("running the post script on the good log")
    assert post.main(["pairs.py", str(CASES)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("vos_mv = ")]
    assert len(lines) == len(SIZES)
    assert lines[0] == "vos_mv = 0.1200 (pair_interdigitated_small)"


def test_main_fails_on_missing_log(tmp_path):
    print("running the post script on an empty folder")
    assert post.main(["pairs.py", str(tmp_path)]) == 1


# Deck

def test_committed_deck_is_the_generated_one(tmp_path):
    print("writing the pairs deck again and comparing it with the committed one")
    assert deck_writer.deck() == (ROOT / "benches" / "pairs.sp").read_text()


def test_deck_feeds_each_cell_at_its_density():
    print("checking the source currents of the deck")
    text = deck_writer.deck()
    assert "ipair_interdigitated_medium pair_interdigitated_medium_s 0 0.0007\n" in text
    assert "icross_coupled_medium cross_coupled_medium_s 0 0.0007\n" in text
    assert "ipair_common_centroid_large pair_common_centroid_large_s 0 0.0014\n" in text


# Second calculation

def test_add_finger_changes_one_device():
    print("adding a finger to XM1")
    text = "XM1 dn inp s vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=16 m=1\nXM2 dp inn s vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=16 m=1\n"
    changed = second.add_finger(text)
    assert "XM1 dn inp s vss sky130_fd_pr__nfet_01v8 w=21.25 l=0.18 nf=17 m=1" in changed
    assert "XM2 dp inn s vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=16 m=1" in changed


def test_add_finger_fails_without_the_device():
    print("adding a finger to a netlist without XM1")
    with pytest.raises(second.StudyError):
        second.add_finger("XM2 dp inn s vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=16 m=1\n")


def test_bench_matches_hand_figure_for_one_added_finger(schematics, tmp_path):
    print("simulating the offset deck with 17 against 16 fingers, and the operating point at tt")
    result = second.calculate(tmp_path, schematics)
    print(f"hand {result['hand_mv']:.4f} mV, bench {result['bench_mv']:.4f} mV")
    assert result["bench_mv"] < 0
    agree("pair offset", result["hand_mv"], result["bench_mv"], second.TOLERANCE)

    # A swapped sign or a factor of two must not pass the same comparison
    with pytest.raises(CrossCheckError):
        agree("pair offset", -result["hand_mv"], result["bench_mv"], second.TOLERANCE)
    with pytest.raises(CrossCheckError):
        agree("pair offset", 2 * result["hand_mv"], result["bench_mv"], second.TOLERANCE)


def test_comparison_just_past_tolerance_fails():
    print("comparing figures 20.5 percent apart, in both orders")
    with pytest.raises(CrossCheckError):
        agree("pair offset", -5.0, -5.0 * 0.795, 0.2)
    with pytest.raises(CrossCheckError):
        agree("pair offset", -5.0 * 0.795, -5.0, 0.2)
    assert agree("pair offset", -5.0, -4.1, 0.2) < 0.2
