"""Resistor size check"""

import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from vinprim.analysis import resistors
from vinprim.analysis.resistors import LENGTH_TOLERANCE, ResistorCheckError

CASES = Path(__file__).resolve().parent / "cases" / "resistors"


def read(name: str, cell: str = "load") -> list[resistors.Resistor]:
    print(f"reading {name}")
    return resistors.read_resistors((CASES / name).read_text(), cell)


def run(tmp_path: Path, capsys, layout: str | None, schematic: str | None, cell: str = "load") -> tuple[int, list[str]]:
    """Place the cases where signoff and the netlist build leave them, and run the command."""
    netlists = tmp_path / "signoff" / "demo" / "netlists"
    netlists.mkdir(parents=True)
    (tmp_path / "netlist").mkdir()
    if layout:
        shutil.copy(CASES / layout, netlists / f"{cell}.spice")
    if schematic:
        shutil.copy(CASES / schematic, tmp_path / "netlist" / f"{cell}.spice")
    print(f"checking {cell}: layout {layout}, schematic {schematic}")
    return command(tmp_path, capsys, [cell])


def command(tmp_path: Path, capsys, cells: list[str]) -> tuple[int, list[str]]:
    """Run the command on the cells under tmp_path and return its status and printed lines."""
    earlier = capsys.readouterr().out
    status = resistors.main(["demo", *cells, "--extracted-root", str(tmp_path / "signoff"),
                             "--schematic-root", str(tmp_path / "netlist")])
    lines = capsys.readouterr().out.splitlines()
    print(earlier + "\n".join(lines))
    return status, lines


def passes(status: int, lines: list[str]) -> bool:
    assert lines and lines[-1] in ("resistor sizes: PASS", "resistor sizes: FAIL")
    assert (status == 0) == (lines[-1] == "resistor sizes: PASS")
    return status == 0


# Comparator copy

def test_comparator_case_holds_ten_resistors_and_two_dummies():
    layout = read("comparator_layout.spice", "comparator")
    schematic = read("comparator_schematic.spice", "comparator")
    assert len(layout) == 10 and len(schematic) == 8
    kept, dummies = resistors.split_dummies(layout)
    assert sorted(dummy.name for dummy in dummies) == ["X13", "X62"]
    assert sorted((resistor.width, resistor.length) for resistor in kept) == \
        sorted((resistor.width, resistor.length) for resistor in schematic)
    assert resistors.compare_resistors(layout, schematic) == []


def test_comparator_case_passes(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "comparator_layout.spice", "comparator_schematic.spice", "comparator")
    assert passes(status, lines)
    assert lines == ["resistor sizes: comparator: 8 resistors match, 2 shorted dummies dropped",
                     "resistor sizes: PASS"]


# Sizes

def test_equal_sizes_pass(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "load_layout.spice", "load_schematic.spice")
    assert passes(status, lines)
    assert lines[0] == "resistor sizes: load: 2 resistors match, 0 shorted dummies dropped"


def test_one_grid_step_past_the_tolerance():
    schematic = Decimal("2.97")
    limit = LENGTH_TOLERANCE * schematic
    print(f"l {schematic} um allows {limit} um either way")
    assert limit == Decimal("0.0297")
    for inside, past in ((Decimal("2.995"), Decimal("3.000")), (Decimal("2.945"), Decimal("2.940"))):
        assert abs(inside - schematic) <= limit < abs(past - schematic)
        assert abs(past - inside) == Decimal("0.005")


@pytest.mark.parametrize("case, ok", [
    ("load_layout_l2p995.spice", True),
    ("load_layout_l3p00.spice", False),
    ("load_layout_l2p945.spice", True),
    ("load_layout_l2p94.spice", False),
])
def test_length_inside_passes_and_past_fails(tmp_path, capsys, case, ok):
    status, lines = run(tmp_path, capsys, case, "load_schematic.spice")
    assert passes(status, lines) == ok
    if not ok:
        assert any("nearest to layout X0" in line and "outside the 1 percent limit" in line for line in lines)


@pytest.mark.parametrize("length, ok", [("2.9997", True), ("2.94030", True), ("2.99971", False), ("2.94029", False)])
def test_tolerance_edge_is_exact(length, ok):
    print(f"l {length} um against 2.97 um")
    layout = resistors.read_resistors(f"X0 a b vss sky130_fd_pr__res_high_po_1p41 l={length}\n")
    schematic = resistors.read_resistors("XR a b vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1\n")
    assert (resistors.compare_resistors(layout, schematic) == []) == ok


def test_other_width_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "load_layout_w0p69.spice", "load_schematic.spice")
    assert not passes(status, lines)
    assert any("schematic XRL" in line and "(w 1.41 um" in line and "no layout resistor" in line for line in lines)
    assert any("layout X0 (w 0.69 um" in line and "no schematic resistor" in line for line in lines)


def test_missing_resistor_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "load_layout_missing.spice", "load_schematic.spice")
    assert not passes(status, lines)
    assert lines[0] == "resistor sizes: load: 1 of 2 schematic resistors match, 0 shorted dummies dropped"
    assert any("no layout resistor" in line for line in lines)


def test_extra_resistor_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "load_layout_extra.spice", "load_schematic.spice")
    assert not passes(status, lines)
    assert any("layout X2" in line and "no schematic resistor" in line for line in lines)


# Dummies

def test_shorted_dummy_on_vss_pieces_is_dropped(tmp_path, capsys):
    assert [dummy.name for dummy in resistors.split_dummies(read("load_layout_dummy.spice"))[1]] == ["X0"]
    status, lines = run(tmp_path, capsys, "load_layout_dummy.spice", "load_schematic.spice")
    assert passes(status, lines)
    assert lines[0] == "resistor sizes: load: 2 resistors match, 1 shorted dummy dropped"


def test_schematic_dummy_is_dropped_too():
    print("schematic with a dummy on vss, layout without")
    layout = resistors.read_resistors("X0 a b vss sky130_fd_pr__res_high_po_0p69 l=2.96\n")
    schematic = resistors.read_resistors("XR a b vss sky130_fd_pr__res_high_po_0p69 l=2.96\n"
                                         "XD vss vss vss sky130_fd_pr__res_high_po_0p69 l=2.96\n")
    assert resistors.compare_resistors(layout, schematic) == []


def test_only_dummies_fails(tmp_path, capsys):
    for name in ("signoff/demo/netlists", "netlist"):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "load.spice").write_text(
            ".subckt load vss\nX0 vss__a vss__b vss sky130_fd_pr__res_high_po_0p69 l=2.96\n.ends\n")
    print("both sides hold a dummy and nothing else")
    status, lines = command(tmp_path, capsys, ["load"])
    assert not passes(status, lines)


# Netlist forms

def test_continuations_units_and_explicit_width():
    found = read("load_layout_forms.spice")
    assert [(resistor.width, resistor.length) for resistor in found] == [(Decimal("1.41"), Decimal("2.97"))] * 2
    assert resistors.compare_resistors(found, read("load_schematic.spice")) == []


def test_multiplier_expands_into_parallel_copies():
    schematic = read("load_schematic_m2.spice")
    assert [resistor.name for resistor in schematic] == ["XRL[1]", "XRL[2]"]
    assert resistors.compare_resistors(read("load_layout.spice"), schematic) == []


def test_placed_subcircuits_are_flattened():
    schematic = read("load_schematic_hierarchy.spice")
    assert [(resistor.name, resistor.nets) for resistor in schematic] == [
        ("Xleft/XR", ("vdd", "outp", "vss")), ("Xright/XR", ("vdd", "outn", "vss"))]
    assert resistors.compare_resistors(read("load_layout.spice"), schematic) == []


# Failures to read

def test_missing_netlist_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, None, "load_schematic.spice")
    assert not passes(status, lines)
    assert "missing" in lines[0]


def test_missing_schematic_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "load_layout.spice", None)
    assert not passes(status, lines)
    assert "missing" in lines[0]


@pytest.mark.parametrize("case, message", [
    ("load_layout_no_width.spice", "no width"),
    ("load_layout_no_length.spice", "no l="),
    ("load_layout_bad_number.spice", "cannot read l=2.9.7"),
    ("load_layout_two_terminals.spice", "2 terminals"),
    ("load_layout_w_disagrees.spice", "disagrees"),
    ("load_layout_cut.spice", "no .ends"),
])
def test_garbled_resistor_line_fails(tmp_path, capsys, case, message):
    with pytest.raises(ResistorCheckError, match=message):
        read(case)
    status, lines = run(tmp_path, capsys, case, "load_schematic.spice")
    assert not passes(status, lines)


@pytest.mark.parametrize("text", [
    "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1.5\n",
    "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=-2.97\n",
    "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=2.97x\n",
    "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=\n",
    "X0 a b vss sky130_fd_pr__res_high_po_1p41 2.97\n",
    "X0 a b vss sky130_fd_pr__res_high_po_wide l=2.97\n",
    "R0 a b sky130_fd_pr__res_high_po_1p41 l=2.97\n",
])
def test_garbled_text_raises(text):
    print(f"reading {text.strip()!r}")
    with pytest.raises(ResistorCheckError):
        resistors.read_resistors(text)


def test_cell_without_resistor_fails(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, "load_layout_none.spice", "load_schematic.spice")
    assert not passes(status, lines)
    assert "no res_high_po" in lines[0]


def test_one_failing_cell_fails_the_run(tmp_path, capsys):
    netlists = tmp_path / "signoff" / "demo" / "netlists"
    netlists.mkdir(parents=True)
    (tmp_path / "netlist").mkdir()
    shutil.copy(CASES / "comparator_layout.spice", netlists / "comparator.spice")
    shutil.copy(CASES / "comparator_schematic.spice", tmp_path / "netlist" / "comparator.spice")
    shutil.copy(CASES / "load_layout_l3p00.spice", netlists / "load.spice")
    shutil.copy(CASES / "load_schematic.spice", tmp_path / "netlist" / "load.spice")
    print("checking comparator and load together")
    status, lines = command(tmp_path, capsys, ["comparator", "load"])
    assert not passes(status, lines)
    assert lines[0].startswith("resistor sizes: comparator: 8 resistors match")
