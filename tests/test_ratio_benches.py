"""Mirror and resistor ratio testbenches"""

import importlib.util
from pathlib import Path

import pytest

from vinprim.analysis.cells import CellFigureError
from vinprim.primitives.params import ARRAYS, MIRRORS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ratios"


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mirrors = load(ROOT / "benches" / "mirrors.py", "mirrors_post")
resistors = load(ROOT / "benches" / "resistors.py", "resistors_post")
mirrors_deck = load(ROOT / "benches" / "mirrors_deck.py", "mirrors_deck")
resistors_deck = load(ROOT / "benches" / "resistors_deck.py", "resistors_deck")
value = load(ROOT / "studies" / "resistor_value" / "second.py", "resistor_value")


# Post scripts

def test_mirror_errors_against_drawn_ratio():
    print("reading mirror currents at 1:1, 1:2 and 1:10")
    errors = mirrors.ratio_errors((CASES / "mirrors.log").read_text(), MIRRORS)
    assert errors["mirror_small"] == pytest.approx(0.0)
    assert errors["mirror_medium"] == pytest.approx(0.5)
    assert errors["mirror_large"] == pytest.approx(-1.01)


@pytest.mark.parametrize("case, message", [
    ("mirrors_missing.log", "no iout_CELL measure for mirror_large"),
    ("mirrors_negative.log", "must be positive"),
])
def test_bad_mirror_log_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(CellFigureError, match=message):
        mirrors.ratio_errors((CASES / case).read_text(), MIRRORS)


def test_resistor_errors_against_drawn_ratio():
    print("reading array resistances at 1:1, 1:2 and 1:4, and the comparator's loads at 1:1")
    errors = resistors.ratio_errors((CASES / "resistors.log").read_text(), ARRAYS)
    assert errors["resistor_array_small"] == pytest.approx(0.51)
    assert errors["resistor_array_medium"] == pytest.approx(-0.49)
    assert errors["resistor_array_large"] == pytest.approx(0.0)
    assert errors["resistor_array_comparator"] == pytest.approx(-0.2)


def test_garbled_resistor_log_fails():
    print("reading a garbled array log")
    with pytest.raises(CellFigureError, match="not a number"):
        resistors.ratio_errors((CASES / "resistors_garbled.log").read_text(), ARRAYS)


@pytest.mark.parametrize("module", [mirrors, resistors])
def test_post_fails_on_missing_log(module, tmp_path):
    print(f"running {module.__name__} on an empty folder")
    assert module.main(["post", str(tmp_path)]) == 1


def test_post_prints_one_line_a_cell(capsys, tmp_path):
    print("running the resistor post script on the case log")
    (tmp_path / "run.log").write_text((CASES / "resistors.log").read_text())
    assert resistors.main(["post", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("ratio_error_pct = ")]
    assert lines == ["ratio_error_pct = 0.5100 (resistor_array_small)",
                     "ratio_error_pct = -0.4900 (resistor_array_medium)",
                     "ratio_error_pct = 0.0000 (resistor_array_large)",
                     "ratio_error_pct = -0.2000 (resistor_array_comparator)"]


# Decks

@pytest.mark.parametrize("writer, deck", [(mirrors_deck, "mirrors.sp"), (resistors_deck, "resistors.sp")])
def test_committed_deck_is_the_generated_one(writer, deck):
    print(f"writing {deck} again and comparing it with the committed one")
    assert writer.deck() == (ROOT / "benches" / deck).read_text()


def test_mirror_deck_copies_the_comparator_reference():
    print("checking the reference branch of the mirror deck")
    text = mirrors_deck.deck()
    assert text.count("sky130_fd_pr__res_high_po_0p69 l=2.96") == 6
    assert "xdiode biasd biasd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1" in text


# Second calculation of the resistor value

def test_hand_resistance_of_the_load():
    print("computing a 1.41 x 2.97 um segment by hand")
    body, heads = value.hand_resistance(1.41, 2.97)
    # 325 ohm/sq over 3.217 / 1.409 squares, and 345.83 ohm over a 1.5648 um head
    assert body == pytest.approx(742.0, abs=0.1)
    assert heads == pytest.approx(221.0, abs=0.1)


def test_resistor_value_just_inside_passes():
    print("comparing 963.0 ohm by hand with 1150.75 ohm, 16.3 percent apart over the larger")
    assert value.main(["--log", str(CASES / "value_close.log")]) == 0


def test_resistor_value_past_tolerance_fails():
    print("comparing 963.0 ohm by hand with 1212 ohm, 20.5 percent apart over the larger")
    assert value.main(["--log", str(CASES / "value_far.log")]) == 1


def test_resistor_value_without_log_fails(tmp_path):
    print("comparing with a missing log")
    assert value.main(["--log", str(tmp_path / "run.log")]) == 1
