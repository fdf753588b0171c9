"""Guard ring rule checks"""

import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from vinprim import devices, tech
from vinprim.devices import Canvas, nm
from vinprim.layout import cores, pairs, primitives
from vinprim.primitives.params import ARRAYS, MIRRORS, RINGS, SIZES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard_ring"
PAIR = "pair_interdigitated_small"
CROSS = "cross_coupled_small"


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule = load(ROOT / "rules" / "guard_ring.py", "guard_ring_rule")


# Layouts

def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = devices.DBU
    return layout


def built(name: str, params=None) -> tuple[db.Layout, db.Cell]:
    print(f"drawing {name}")
    layout, top = primitives.build(name, params or SIZES[name])
    # Sort the instance trees now, because a region query on a freshly built
    # layout trips an internal assertion in KLayout 0.30
    layout.update()
    return layout, top


def pinned(parent: Canvas, core, dx: float, dy: float) -> None:
    """Place a core and label each of its pins in the parent."""
    parent.place(core.cell, dx, dy)
    for pin in core.pins.values():
        parent.label(f"{pin.layer}_label", pin.net, tech.snap(pin.x + dx), tech.snap(pin.y + dy))


def enclosed(parent: Canvas, core, x: float = 0.0, shift: float = 0.0, net: str = "vss") -> None:
    """A p-tap ring with its opening's corner at (x, 0), around the core moved right by shift."""
    box = core.box
    margin = cores.RING_MARGIN
    width = tech.snap(box.width() + 2 * margin)
    height = tech.snap(box.height() + 2 * margin)
    ring = devices.guard_ring(parent.layout, f"{core.cell.name}_ring", "ptap", width, height)
    parent.place(ring.cell, x, 0.0)
    parent.label("met1_label", net, tech.snap(x + width / 2), -devices.RING_TAP / 2)
    pinned(parent, core, tech.snap(x + margin - box.left + shift), tech.snap(margin - box.bottom))


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


def opening(layout: db.Layout, top: db.Cell) -> db.DBox:
    return region(layout, top, "tap").bbox().to_dtype(layout.dbu).enlarged(-devices.RING_TAP, -devices.RING_TAP)


def cut(layout: db.Layout, cell: db.Cell, names, area: db.Region, trans: db.ICplxTrans | None = None) -> None:
    """Remove an area, in top cell units, from the given layers of a cell and of every cell below it."""
    trans = trans or db.ICplxTrans()
    local = area.transformed(trans.inverted())
    for name in names:
        index = layout.layer(*tech.layer(name))
        kept = db.Region(cell.shapes(index)) - local
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    for instance in cell.each_inst():
        cut(layout, instance.cell, names, area, trans * instance.cplx_trans)


def box(left: float, bottom: float, right: float, top: float) -> db.Region:
    return db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


def write(layout: db.Layout, path: Path) -> Path:
    layout.update()
    layout.write(str(path))
    return path


def run(capsys, *arguments) -> tuple[int, list[str]]:
    code = rule.main([str(argument) for argument in arguments])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    print(f"exit {code}")
    return code, lines


def verdicts(path: Path) -> list[tuple[str, bool]]:
    _, found = rule.check(path)
    return sorted((verdict.pair.kind, verdict.guarded) for verdict in found)


# Closed, contacted rings on vss

@pytest.mark.parametrize("name", [PAIR, "pair_common_centroid_small", CROSS])
def test_ringed_pair_is_guarded(name, tmp_path, capsys):
    layout, _ = built(name)
    code, lines = run(capsys, write(layout, tmp_path / f"{name}.gds"))
    assert code == 0
    assert lines[-2:] == ["pairs = 1", "unguarded = 0"]
    assert any(" guarded, inside a closed" in line for line in lines)


# Broken rings

def test_ring_with_a_gap_leaves_the_pair_unguarded(tmp_path, capsys):
    layout, top = built(PAIR)
    inside = opening(layout, top)
    middle = tech.snap(inside.height() / 2)
    print(f"cutting a {tech.GRID} um gap across the left side at y = {middle} um")
    cut(layout, top, ("tap", "li", "met1"), box(-1.0, middle, 0.0, middle + tech.GRID))
    code, lines = run(capsys, write(layout, tmp_path / "gap.gds"))
    assert code == 0
    assert lines[-2:] == ["pairs = 1", "unguarded = 1"]
    assert any("no closed p-tap ring holds all its gates" in line for line in lines)


# Reach of the bare zone past each corner of the left side, along the bottom and top sides
BARE_SIDES = [
    pytest.param(0.0, id="own_cuts"),
    pytest.param(0.5, id="own_cuts_and_corners"),
]


def bare_zone(inside: db.DBox, reach: float) -> db.Region:
    """The left side's own span, and with a reach also its corners and that much of the bottom and top sides."""
    side = box(-1.0, 0.0, 0.0, inside.top)
    if not reach:
        return side
    return side + box(-1.0, -1.0, reach, inside.top + 1.0) - box(0.0, 0.0, inside.right, inside.top)


@pytest.mark.parametrize("reach", BARE_SIDES)
def test_ring_side_without_contacts_leaves_the_pair_unguarded(reach, tmp_path, capsys):
    layout, top = built(PAIR)
    inside = opening(layout, top)
    print(f"removing licon and mcon from the left side and {reach} um past its corners")
    cut(layout, top, ("licon", "mcon"), bare_zone(inside, reach))
    code, lines = run(capsys, write(layout, tmp_path / "bare.gds"))
    assert code == 0
    assert lines[-2:] == ["pairs = 1", "unguarded = 1"]
    assert any("has no contact to met1" in line for line in lines)


def test_ring_labelled_vdd_leaves_the_pair_unguarded(tmp_path, capsys):
    layout, top = built(PAIR)
    print("relabelling the ring from vss to vdd")
    renamed = 0
    for shape in top.shapes(layout.layer(*tech.layer("met1_label"))).each():
        if shape.is_text() and shape.text_string == "vss":
            shape.text_string = "vdd"
            renamed += 1
    assert renamed == 1
    code, lines = run(capsys, write(layout, tmp_path / "vdd.gds"))
    assert code == 0
    assert lines[-2:] == ["pairs = 1", "unguarded = 1"]
    assert any("the ring around it is on vdd, not vss" in line for line in lines)


def test_ring_labelled_gnd_leaves_the_pair_unguarded(tmp_path, capsys):
    layout = new_layout()
    print("drawing a pair core in a ring labelled gnd, with no vss label")
    top = Canvas(layout, "gnd_ring")
    enclosed(top, pairs.core(layout, "gnd_ring_core", SIZES[PAIR]), net="gnd")
    code, lines = run(capsys, write(layout, tmp_path / "gnd.gds"))
    assert code == 0
    assert lines[-2:] == ["pairs = 1", "unguarded = 1"]
    assert any("the ring around it is on gnd, not vss" in line for line in lines)


def test_pair_half_outside_its_ring_is_unguarded(tmp_path, capsys):
    layout = new_layout()
    top = Canvas(layout, "half_out")
    core = pairs.core(layout, "half_out_core", SIZES[PAIR])
    shift = tech.snap(core.box.width() / 2)
    print(f"drawing a pair core moved {shift} um right in its ring")
    enclosed(top, core, shift=shift)
    path = write(layout, tmp_path / "half_out.gds")

    # Count the drawn gates inside the opening
    gates = region(layout, top.cell, "poly") & region(layout, top.cell, "diff")
    inside = db.Region(opening(layout, top.cell).to_itype(layout.dbu))
    print(f"  {(gates & inside).count()} of {gates.count()} gates inside the opening")
    assert 0 < (gates & inside).count() < gates.count()

    code, lines = run(capsys, path)
    assert code == 0
    assert lines[-2:] == ["pairs = 1", "unguarded = 1"]


# Layouts the rule cannot judge

NO_PAIR = {
    "ring_ptap_small": RINGS["ring_ptap_small"],
    "mirror_small": MIRRORS["mirror_small"],
    "resistor_array_small": ARRAYS["resistor_array_small"],
}


@pytest.mark.parametrize("name, params", list(NO_PAIR.items()), ids=list(NO_PAIR))
def test_layout_without_a_pair_fails(name, params, tmp_path, capsys):
    layout, _ = built(name, params)
    code, lines = run(capsys, write(layout, tmp_path / f"{name}.gds"))
    assert code == 1
    assert lines[-1].startswith("guard ring: FAIL ") and "no input pair" in lines[-1]


def missing(tmp_path: Path) -> Path:
    return tmp_path / "absent.gds"


def garbled(tmp_path: Path) -> Path:
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled.txt", path)
    return path


def truncated(tmp_path: Path) -> Path:
    layout, _ = built(PAIR)
    path = write(layout, tmp_path / "truncated.gds")
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    return path


def foreign_layer(tmp_path: Path) -> Path:
    layout, top = built(PAIR)
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    return write(layout, tmp_path / "foreign_layer.gds")


def two_tops(tmp_path: Path) -> Path:
    layout, _ = built(PAIR)
    Canvas(layout, "spare").box("met1", 20.0, 0.0, 21.0, 1.0)
    return write(layout, tmp_path / "two_tops.gds")


def label_on_pin_layer(tmp_path: Path) -> Path:
    layout, top = built(PAIR)
    top.shapes(layout.layer(*tech.layer("met1_pin"))).insert(db.Text("vss", db.Trans(nm(3.0), nm(-0.17))))
    return write(layout, tmp_path / "label_on_pin_layer.gds")


@pytest.mark.parametrize("make, message", [
    (missing, "no such file"),
    (garbled, "cannot read the GDS"),
    (truncated, "cannot read the GDS"),
    (foreign_layer, "unexpected layer 1/0"),
    (two_tops, "2 top cells, expected one"),
    (label_on_pin_layer, "unexpected label 'vss'"),
], ids=["missing", "garbled", "truncated", "foreign_layer", "two_tops", "label_on_pin_layer"])
def test_unreadable_layout_fails(make, message, tmp_path, capsys):
    path = make(tmp_path)
    print(f"checking {path.name}")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1].startswith("guard ring: FAIL ")
    assert message in lines[-1]
    with pytest.raises(rule.RuleError, match=message):
        rule.check(path)


# Counts against a hand count

def test_two_pairs_count_one_unguarded(tmp_path, capsys):
    layout = new_layout()
    print("drawing an input pair core in a ring and a cross-coupled core with none, 12 um apart")
    top = Canvas(layout, "two_pairs")
    enclosed(top, pairs.core(layout, "two_pairs_input", SIZES[PAIR]))
    latch = pairs.core(layout, "two_pairs_latch", SIZES[CROSS])
    pinned(top, latch, tech.snap(12.0 - latch.box.left), tech.snap(cores.RING_MARGIN - latch.box.bottom))
    path = write(layout, tmp_path / "two_pairs.gds")

    code, lines = run(capsys, path)
    assert code == 0
    assert lines[-2:] == ["pairs = 2", "unguarded = 1"]
    assert verdicts(path) == [("cross-coupled pair", False), ("input pair", True)]


def test_check_returns_usable_gates(tmp_path):
    layout, _ = built(PAIR)
    _, found = rule.check(write(layout, tmp_path / f"{PAIR}.gds"))
    print(f"reading the gates of the {found[0].pair.kind}")
    assert found[0].pair.gates.count() == SIZES[PAIR].fingers * 2


def test_pairs_in_unwired_child_cells_are_counted(tmp_path, capsys):
    layout = new_layout()
    print("placing a ringed input pair cell and a ring-less cross-coupled cell 12 um apart in one parent")
    _, ringed = primitives.build(PAIR, SIZES[PAIR], layout)
    latch = Canvas(layout, "latch")
    core = pairs.core(layout, "latch_core", SIZES[CROSS])
    pinned(latch, core, tech.snap(-core.box.left), tech.snap(-core.box.bottom))
    parent = Canvas(layout, "parent")
    parent.place(ringed)
    parent.place(latch.cell, 12.0, 0.0)
    path = write(layout, tmp_path / "parent.gds")

    code, lines = run(capsys, path)
    assert code == 0
    assert lines[-2:] == ["pairs = 2", "unguarded = 1"]


# Netlist option

NO_INP = f"the netlist of {PAIR} has no net inp of the input pair"


@pytest.mark.parametrize("netlist, code, message", [
    pytest.param("pair_nets.spice", 0, "unguarded = 0", id="pair_nets"),
    pytest.param("pair_no_inp.spice", 1, NO_INP, id="pair_no_inp"),
    pytest.param("pair_inp_in_comment.spice", 1, NO_INP, id="pair_inp_in_comment"),
    pytest.param("other_cell.spice", 1, "defines none of the checked cells", id="other_cell"),
    pytest.param("absent.spice", 1, "cannot read", id="absent"),
])
def test_netlist_must_hold_the_pair_nets(netlist, code, message, tmp_path, capsys):
    layout, _ = built(PAIR)
    path = write(layout, tmp_path / f"{PAIR}.gds")
    print(f"checking {PAIR} against {netlist}")
    found, lines = run(capsys, path, "--netlist", CASES / netlist)
    assert found == code
    assert message in lines[-1]
