"""Bitcell deck on a behavioural stand-in"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bitcell.sp"
VDD = 1.8

# The stand-in's read load leaves the low level at 2 g_read / (1 mS + 2 g_read) of the supply
LOW_LEVEL = 2e-5 / (1e-3 + 2e-5)

# Each steep inverter turns over within 1.8 mV, and the bisection resolves vdd / 4096
TOLERANCE_MV = 2.0


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


standin = load(ROOT / "tests" / "cases" / "bitcell" / "run.py", "bitcell_standin")


def square_mv(t_one: float, t_two: float, low: float = LOW_LEVEL) -> float:
    """The smaller lobe's square for step inverters with a high level of vdd and the given low level."""
    upper_left = min(t_one - low, 1 - t_two)
    lower_right = min(1 - t_one, t_two - low)
    return max(0.0, min(upper_left, lower_right)) * VDD * 1e3


def write_mv(t_one: float, t_two: float) -> float:
    """With the access as strong as the inverter, a stored 1 flips below 2 t_one - 1 and a 0 below 2 t_two - 1."""
    return min(2 * t_one - 1, 2 * t_two - 1) * VDD * 1e3


def measured(result) -> dict:
    assert result["returncode"] == 0, "\n".join(result["steps"] + result["errors"])
    assert set(result["figures"]) == {"read_snm_mv", "write_margin_mv"}
    return result["figures"]


@pytest.mark.parametrize("t_one, t_two", [(0.6, 0.6), (0.6, 0.7), (0.7, 0.6)])
def test_margins_match_the_hand_figures(tmp_path, t_one, t_two):
    figures = measured(standin.run(tmp_path, t_one=t_one, t_two=t_two))
    print(f"thresholds {t_one} and {t_two}: {figures}, by hand {square_mv(t_one, t_two):.1f} "
          f"and {write_mv(t_one, t_two):.1f} mV")
    assert figures["read_snm_mv"] == pytest.approx(square_mv(t_one, t_two), abs=TOLERANCE_MV)
    assert figures["write_margin_mv"] == pytest.approx(write_mv(t_one, t_two), abs=TOLERANCE_MV)


def test_smaller_lobe_wins_in_both_orders(tmp_path):
    # At 0.6 and 0.7 the upper left lobe is the smaller, at 0.7 and 0.6 the lower right one
    assert min(0.6 - LOW_LEVEL, 0.3) < min(0.4, 0.7 - LOW_LEVEL)
    assert min(0.7 - LOW_LEVEL, 0.4) > min(0.3, 0.6 - LOW_LEVEL)
    first = measured(standin.run(tmp_path / "first", t_one=0.6, t_two=0.7))
    second = measured(standin.run(tmp_path / "second", t_one=0.7, t_two=0.6))
    assert first["read_snm_mv"] == pytest.approx(0.3 * VDD * 1e3, abs=TOLERANCE_MV)
    assert second["read_snm_mv"] == pytest.approx(0.3 * VDD * 1e3, abs=TOLERANCE_MV)


def test_least_write_is_taken_over_both_stored_values(tmp_path):
    result = standin.run(tmp_path, t_one=0.7, t_two=0.6)
    print("\n".join(result["steps"]))
    flips = [float(line.split("flips below")[1].split()[0]) for line in result["steps"] if "flips below" in line]
    assert len(flips) == 4
    assert flips[:2] == pytest.approx([0.4 * VDD * 1e3] * 2, abs=TOLERANCE_MV)
    assert flips[2:] == pytest.approx([0.2 * VDD * 1e3] * 2, abs=TOLERANCE_MV)
    assert measured(result)["write_margin_mv"] == pytest.approx(min(flips), abs=1e-3)


def test_vanished_lobe_gives_zero(tmp_path):
    print("a read load as strong as the inverters lifts the low level above the first threshold")
    low = 2e-3 / (1e-3 + 2e-3)
    assert square_mv(0.6, 0.7, low) == 0
    figures = measured(standin.run(tmp_path, g_read=1e-3))
    assert figures["read_snm_mv"] == 0
    assert figures["write_margin_mv"] == pytest.approx(write_mv(0.6, 0.7), abs=TOLERANCE_MV)


def test_write_that_never_flips_fails(tmp_path):
    result = standin.run(tmp_path, g_write=0)
    assert result["returncode"] != 0
    assert "write_margin_mv" not in result["figures"]
    assert any("never flips" in line for line in result["steps"])


def test_missing_storage_nodes_fail(tmp_path):
    text = (ROOT / "tests" / "cases" / "bitcell" / "tile.sp").read_text()
    (tmp_path / "cases").mkdir()
    renamed = tmp_path / "cases" / "renamed.sp"
    renamed.write_text(text.replace("xcell_r0_c0_q", "xcell_r0_c0_n"))
    result = standin.run(tmp_path / "run", cells=str(renamed))
    print("\n".join(result["steps"] + result["errors"]))
    assert result["returncode"] != 0
    assert not result["figures"]


def test_garbled_tile_fails(tmp_path):
    result = standin.run(tmp_path, cells="tile_garbled.sp")
    assert result["returncode"] != 0
    assert not result["figures"]


def test_deck_brings_no_models_or_cells():
    lines = [line.strip().lower() for line in DECK.read_text().splitlines()]
    assert lines[0].startswith("*")
    assert not [line for line in lines if line.startswith((".lib", ".include", ".subckt", ".model"))]
    assert any(line.startswith("xdut ") and line.endswith(" bitcell_tile_small") for line in lines)
