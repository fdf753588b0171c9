"""Guard ring rule checks"""

import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from vinprim import devices, tech
from vinprim.devices import Canvas, nm
from vinprim.layout import comparator, cores, pairs, primitives
from vinprim.primitives.params import ARRAYS, MIRRORS, RINGS, SINGLE, SIZES, CommonCentroidPair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard_ring"
PAIR = "pair_interdigitated_small"
CROSS = "cross_coupled_small"
ARRAY = "resistor_array_medium"
FIGURES = ("pairs", "unguarded", "rings", "open_rings", "rows", "missing_dummies")
SIDES = ("bottom", "top", "left", "right")
# Layers a ring's side draws
RING_LAYERS = ("tap", "psdm", "nsdm", "licon", "li", "mcon", "met1")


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


def ring_around(parent: Canvas, name: str, width: float, height: float, x: float = 0.0, net: str = "vss",
                kind: str = "ptap") -> None:
    """A ring with its opening's corner at (x, 0), labelled on its bottom side."""
    ring = devices.guard_ring(parent.layout, name, kind, width, height)
    parent.place(ring.cell, x, 0.0)
    parent.label("met1_label", net, tech.snap(x + width / 2), -devices.RING_TAP / 2)


def enclosed(parent: Canvas, core, x: float = 0.0, shift: float = 0.0, net: str = "vss") -> None:
    """A p-tap ring with its opening's corner at (x, 0), around the core moved right by shift."""
    box = core.box
    margin = cores.RING_MARGIN
    width = tech.snap(box.width() + 2 * margin)
    height = tech.snap(box.height() + 2 * margin)
    ring_around(parent, f"{core.cell.name}_ring", width, height, x, net)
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


def figures(lines: list[str]) -> dict[str, int]:
    """The figures the rule printed last, by name, in the order it prints them."""
    found = {}
    for line in lines[-len(FIGURES):]:
        name, value = line.split(" = ")
        found[name] = int(value)
    assert tuple(found) == FIGURES
    return found


def verdicts(path: Path) -> list[tuple[str, bool]]:
    _, found = rule.check(path)
    return sorted((verdict.pair.kind, verdict.guarded) for verdict in found)


def flatten(layout: db.Layout, top: db.Cell) -> None:
    """Flatten a cell before a cut, so that a cut in one placement of a shared cell leaves the others."""
    top.flatten(True)
    layout.update()


def side_area(tap: db.DBox, side: str) -> db.Region:
    """One side of the ring whose tap spans the given box, corners included, and 1 um beyond it."""
    t = devices.RING_TAP
    return {
        "bottom": box(tap.left - 1.0, tap.bottom - 1.0, tap.right + 1.0, tap.bottom + t),
        "top": box(tap.left - 1.0, tap.top - t, tap.right + 1.0, tap.top + 1.0),
        "left": box(tap.left - 1.0, tap.bottom - 1.0, tap.left + t, tap.top + 1.0),
        "right": box(tap.right - t, tap.bottom - 1.0, tap.right + 1.0, tap.top + 1.0),
    }[side]


def delete_sides(layout: db.Layout, top: db.Cell, sides) -> None:
    flatten(layout, top)
    tap = region(layout, top, "tap").bbox().to_dtype(layout.dbu)
    for side in sides:
        print(f"deleting the {side} side of the ring")
        cut(layout, top, RING_LAYERS, side_area(tap, side))


def delete_dummy_gate(layout: db.Layout, top: db.Cell, row: int, end: str) -> None:
    """Remove the poly of the end gate of a row, counted from the bottom, so its diffusion runs on unbroken."""
    flatten(layout, top)
    gates = list((region(layout, top, "poly") & region(layout, top, "diff")).each())
    heights = sorted({gate.bbox().center().y for gate in gates})
    in_row = sorted((gate.bbox() for gate in gates if gate.bbox().center().y == heights[row]),
                    key=lambda each: each.left)
    target = in_row[0] if end == "left" else in_row[-1]
    print(f"deleting the {end} end gate of row {row} at {target.to_dtype(layout.dbu)}")
    cut(layout, top, ("poly",), db.Region(target.enlarged(0, nm(0.2))))


def delete_dummy_segment(layout: db.Layout, top: db.Cell, end: str) -> None:
    """Remove the poly of the end segment of a resistor row, heads and body."""
    flatten(layout, top)
    bodies = sorted((body.bbox() for body in region(layout, top, "poly_res").each()), key=lambda each: each.left)
    target = (bodies[0] if end == "left" else bodies[-1]).to_dtype(layout.dbu)
    inside = opening(layout, top)
    print(f"deleting the {end} end segment at {target}")
    cut(layout, top, ("poly", "poly_res"), box(target.left - 0.1, inside.bottom, target.right + 0.1, inside.top))


# Primitive cells and the comparator as drawn

PRIMITIVES = {**SIZES, **MIRRORS, **ARRAYS, **SINGLE, **RINGS}


def expected_counts(name: str) -> tuple[int, int]:
    """Rings and judged rows of a drawn cell, counted from its generator."""
    if name == "comparator":
        # tail, input, cross-coupled and pfet rings and the output stage's two; the input quad's two
        # rows, the cross-coupled row, the mirror row and the resistor row
        return 6, 5
    params = PRIMITIVES[name]
    if name in RINGS:
        return 1, 0
    return 1, 2 if isinstance(params, CommonCentroidPair) else 1


@pytest.mark.parametrize("name", [*PRIMITIVES, "comparator"])
def test_drawn_cell_has_closed_rings_and_end_dummies(name, tmp_path, capsys):
    if name == "comparator":
        print("drawing comparator")
        layout, _ = comparator.build()
    else:
        layout, _ = built(name, PRIMITIVES[name])
    code, lines = run(capsys, write(layout, tmp_path / f"{name}.gds"))
    assert code == 0
    found = figures(lines)
    rings, rows = expected_counts(name)
    assert (found["rings"], found["rows"]) == (rings, rows)
    assert (found["open_rings"], found["missing_dummies"], found["unguarded"]) == (0, 0, 0)


# Closed, contacted rings on vss

@pytest.mark.parametrize("name", [PAIR, "pair_common_centroid_small", CROSS])
def test_ringed_pair_is_guarded(name, tmp_path, capsys):
    layout, _ = built(name)
    code, lines = run(capsys, write(layout, tmp_path / f"{name}.gds"))
    assert code == 0
    assert figures(lines)["pairs"] == 1 and figures(lines)["unguarded"] == 0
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
    assert figures(lines) == dict(pairs=1, unguarded=1, rings=1, open_rings=1, rows=1, missing_dummies=0)
    assert any("no closed p-tap ring holds all its gates" in line for line in lines)
    assert any("bay reaches the outline" in line for line in lines)


@pytest.mark.parametrize("name", [ARRAY, "ring_nwell_medium"])
@pytest.mark.parametrize("side", SIDES)
def test_ring_without_one_side_is_open(name, side, tmp_path, capsys):
    layout, top = built(name, PRIMITIVES[name])
    delete_sides(layout, top, [side])
    code, lines = run(capsys, write(layout, tmp_path / f"no_{side}.gds"))
    assert code == 0
    found = figures(lines)
    assert (found["rings"], found["open_rings"], found["missing_dummies"]) == (1, 1, 0)
    assert any(" OPEN, " in line and "bay reaches the outline" in line for line in lines)


@pytest.mark.xfail(strict=True, reason="two opposite sides gone leave two plain tap strips, with no opening "
                                       "and no bay, so the rule finds no ring at all")
@pytest.mark.parametrize("sides", [("top", "bottom"), ("left", "right")], ids=["top_bottom", "left_right"])
def test_ring_without_two_opposite_sides_is_open(sides, tmp_path, capsys):
    layout, top = built(ARRAY, ARRAYS[ARRAY])
    delete_sides(layout, top, sides)
    code, lines = run(capsys, write(layout, tmp_path / "two_sides.gds"))
    assert code == 0
    assert figures(lines)["open_rings"] == 1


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
    assert figures(lines) == dict(pairs=1, unguarded=1, rings=1, open_rings=1, rows=1, missing_dummies=0)
    assert any("has no contact to met1" in line for line in lines)


@pytest.mark.parametrize("side", SIDES)
def test_array_ring_side_without_contacts_is_open(side, tmp_path, capsys):
    layout, top = built(ARRAY, ARRAYS[ARRAY])
    tap = region(layout, top, "tap").bbox().to_dtype(layout.dbu)
    inside = tap.enlarged(-devices.RING_TAP, -devices.RING_TAP)
    # Leave the corners, so the two crossing sides keep their own cuts
    span = {"bottom": box(inside.left, tap.bottom, inside.right, inside.bottom),
            "top": box(inside.left, inside.top, inside.right, tap.top),
            "left": box(tap.left, inside.bottom, inside.left, inside.top),
            "right": box(inside.right, inside.bottom, tap.right, inside.top)}[side]
    print(f"removing licon and mcon from the {side} side")
    cut(layout, top, ("licon", "mcon"), span)
    code, lines = run(capsys, write(layout, tmp_path / f"bare_{side}.gds"))
    assert code == 0
    assert figures(lines)["open_rings"] == 1
    assert any("has no contact to met1" in line for line in lines)


def relabel(layout: db.Layout, top: db.Cell, old: str, new: str) -> None:
    print(f"relabelling the ring from {old} to {new}")
    renamed = 0
    for shape in top.shapes(layout.layer(*tech.layer("met1_label"))).each():
        if shape.is_text() and shape.text_string == old:
            shape.text_string = new
            renamed += 1
    assert renamed == 1


def test_ring_labelled_vdd_leaves_the_pair_unguarded(tmp_path, capsys):
    layout, top = built(PAIR)
    relabel(layout, top, "vss", "vdd")
    code, lines = run(capsys, write(layout, tmp_path / "vdd.gds"))
    assert code == 0
    assert figures(lines) == dict(pairs=1, unguarded=1, rings=1, open_rings=1, rows=1, missing_dummies=0)
    assert any("UNGUARDED, the ring is on vdd, not vss" in line for line in lines)


def test_nwell_ring_labelled_vss_is_on_the_wrong_net(tmp_path, capsys):
    layout, top = built("ring_nwell_medium", RINGS["ring_nwell_medium"])
    relabel(layout, top, "vdd", "vss")
    code, lines = run(capsys, write(layout, tmp_path / "nwell_vss.gds"))
    assert code == 0
    assert (figures(lines)["rings"], figures(lines)["open_rings"]) == (1, 1)
    assert any("n-tap ring" in line and "the ring is on vss, not vdd" in line for line in lines)


def test_ring_labelled_gnd_leaves_the_pair_unguarded(tmp_path, capsys):
    layout = new_layout()
    print("drawing a pair core in a ring labelled gnd, with no vss label")
    top = Canvas(layout, "gnd_ring")
    enclosed(top, pairs.core(layout, "gnd_ring_core", SIZES[PAIR]), net="gnd")
    code, lines = run(capsys, write(layout, tmp_path / "gnd.gds"))
    assert code == 0
    assert figures(lines)["unguarded"] == 1 and figures(lines)["open_rings"] == 1
    assert any("the ring is on gnd, not vss" in line for line in lines)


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
    assert figures(lines)["pairs"] == 1 and figures(lines)["unguarded"] == 1


# End dummies

def drawn_row(tmp_path: Path, end: str | None) -> Path:
    """The small pair's row drawn by the library's finger row in a ring, without the dummy at one end."""
    diffusion, gates = SIZES[PAIR].rows()[0]
    if end == "left":
        diffusion, gates = diffusion[1:], gates[1:]
    elif end == "right":
        diffusion, gates = diffusion[:-1], gates[:-1]
    print(f"drawing a row of gates {' '.join(gates)}")
    layout = new_layout()
    top = Canvas(layout, "row")
    params = SIZES[PAIR]
    row = devices.finger_row(layout, "row_fingers", "nfet_01v8", params.finger_width, params.length,
                             diffusion, gates)
    margin = cores.RING_MARGIN
    below = 1.0
    ring_around(top, "row_ring", tech.snap(row.width + 2 * margin), tech.snap(row.pad_top + below + 2 * margin))
    x, y = margin, tech.snap(margin + below)
    top.place(row.cell, x, y)
    for finger, net in zip(row.fingers, gates):
        if net in ("inp", "inn"):
            top.label("met1_label", net, tech.snap(x + finger), tech.snap(y + row.gate_pad_y))

    # Join the source columns below the row, as the pair's s track does
    sources = [tech.snap(x + column) for column, net in zip(row.columns, diffusion) if net == "s"]
    for column in sources:
        top.box("met1", column - 0.1, y - 0.6, column + 0.1, y + 0.1)
    top.box("met1", sources[0] - 0.1, y - 0.6, sources[-1] + 0.1, y - 0.3)
    return write(layout, tmp_path / f"row_{end or 'whole'}.gds")


def test_row_with_both_end_dummies_passes(tmp_path, capsys):
    code, lines = run(capsys, drawn_row(tmp_path, None))
    assert code == 0
    assert figures(lines) == dict(pairs=1, unguarded=0, rings=1, open_rings=0, rows=1, missing_dummies=0)
    assert any("a dummy at each end" in line for line in lines)


@pytest.mark.parametrize("end", ["left", "right"])
def test_row_drawn_without_an_end_dummy_fails(end, tmp_path, capsys):
    code, lines = run(capsys, drawn_row(tmp_path, end))
    assert code == 0
    assert figures(lines) == dict(pairs=1, unguarded=0, rings=1, open_rings=0, rows=1, missing_dummies=1)
    assert any(f"MISSING its {end} dummy" in line for line in lines)


@pytest.mark.parametrize("name, row", [(PAIR, 0), ("pair_common_centroid_small", 0),
                                       ("pair_common_centroid_small", 1), ("mirror_small", 0)])
@pytest.mark.parametrize("end", ["left", "right"])
def test_mos_row_without_its_end_dummy_gate_fails(name, row, end, tmp_path, capsys):
    layout, top = built(name, PRIMITIVES[name])
    delete_dummy_gate(layout, top, row, end)
    code, lines = run(capsys, write(layout, tmp_path / f"{name}_{end}.gds"))
    assert code == 0
    found = figures(lines)
    assert (found["open_rings"], found["missing_dummies"]) == (0, 1)
    assert any("nfet row" in line and f"MISSING its {end} dummy" in line for line in lines)


@pytest.mark.parametrize("name", ["resistor_array_small", ARRAY, "resistor_array_comparator"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_row_without_its_end_dummy_fails(name, end, tmp_path, capsys):
    layout, top = built(name, PRIMITIVES[name])
    delete_dummy_segment(layout, top, end)
    code, lines = run(capsys, write(layout, tmp_path / f"{name}_{end}.gds"))
    assert code == 0
    found = figures(lines)
    assert (found["rows"], found["open_rings"], found["missing_dummies"]) == (1, 0, 1)
    assert any("res_high_po row" in line and f"MISSING its {end} dummy" in line for line in lines)


def test_resistor_dummy_with_its_strap_cut_is_no_dummy(tmp_path, capsys):
    layout, top = built(ARRAY, ARRAYS[ARRAY])
    flatten(layout, top)
    bodies = sorted((body.bbox() for body in region(layout, top, "poly_res").each()), key=lambda each: each.left)
    target = bodies[-1].to_dtype(layout.dbu)
    print(f"cutting the met2 strap of the right dummy across its body at {target}")
    cut(layout, top, ("met2",), box(target.left - 0.5, target.center().y - 0.2, target.right + 0.5,
                                    target.center().y + 0.2))
    code, lines = run(capsys, write(layout, tmp_path / "strap_cut.gds"))
    assert code == 0
    assert figures(lines)["missing_dummies"] == 1


# Counts against a hand count

def test_open_ring_and_missing_dummy_count_one_each(tmp_path, capsys):
    layout = new_layout()
    print(f"placing {ARRAY} and {PAIR} 20 um apart in one parent")
    _, array = primitives.build(ARRAY, ARRAYS[ARRAY], layout)
    _, pair = primitives.build(PAIR, SIZES[PAIR], layout)
    parent = Canvas(layout, "parent")
    parent.place(array)
    parent.place(pair, 20.0, 0.0)
    layout.update()
    flatten(layout, parent.cell)

    # Delete the top side of the array's ring and the pair's right dummy gate
    tap = region(layout, parent.cell, "tap") & box(-5.0, -5.0, 15.0, 20.0)
    cut(layout, parent.cell, RING_LAYERS, side_area(tap.bbox().to_dtype(layout.dbu), "top"))
    gates = region(layout, parent.cell, "poly") & region(layout, parent.cell, "diff")
    right = max((gate.bbox() for gate in gates.each()), key=lambda each: each.right)
    print(f"deleting the gate at {right.to_dtype(layout.dbu)}")
    cut(layout, parent.cell, ("poly",), db.Region(right.enlarged(0, nm(0.2))))
    path = write(layout, tmp_path / "one_each.gds")

    # By hand: two rings, the array's open; two rows, the array's segments and the pair's fingers,
    # the pair's without its right dummy; the pair inside its closed ring
    code, lines = run(capsys, path)
    assert code == 0
    assert figures(lines) == dict(pairs=1, unguarded=0, rings=2, open_rings=1, rows=2, missing_dummies=1)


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
    assert figures(lines) == dict(pairs=2, unguarded=1, rings=1, open_rings=0, rows=2, missing_dummies=0)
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
    assert figures(lines)["pairs"] == 2 and figures(lines)["unguarded"] == 1


# Layouts the rule cannot judge

def nothing_to_judge(tmp_path: Path) -> Path:
    layout = new_layout()
    top = Canvas(layout, "bare")
    top.box("met1", 0.0, 0.0, 2.0, 1.0)
    top.label("met1_label", "vss", 1.0, 0.5)
    return write(layout, tmp_path / "bare.gds")


def implant_lost(name: str):
    def make(tmp_path: Path) -> Path:
        layout, top = built(name, PRIMITIVES[name])
        print("deleting every nsdm shape")
        cut(layout, top, ("nsdm",), db.Region(top.bbox().enlarged(1000, 1000)))
        return write(layout, tmp_path / f"{name}_no_nsdm.gds")
    return make


def bodies_lost(tmp_path: Path) -> Path:
    layout, top = built(ARRAY, ARRAYS[ARRAY])
    print("deleting every poly_res shape")
    cut(layout, top, ("poly_res",), db.Region(top.bbox().enlarged(1000, 1000)))
    return write(layout, tmp_path / "no_bodies.gds")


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
    (nothing_to_judge, "no guard ring, no pair and no row"),
    (implant_lost(PAIR), "labels inn, inp but holds no input pair"),
    (implant_lost(CROSS), "labels outn, outp but holds no cross-coupled pair"),
    (implant_lost("mirror_small"), "labels in but holds no diode-connected finger"),
    (bodies_lost, "labels a1, a2 but holds no resistor row"),
], ids=["missing", "garbled", "truncated", "foreign_layer", "two_tops", "label_on_pin_layer", "nothing_to_judge",
        "pair_without_implant", "cross_without_implant", "mirror_without_implant", "array_without_bodies"])
def test_unreadable_layout_fails(make, message, tmp_path, capsys):
    path = make(tmp_path)
    print(f"checking {path.name}")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1].startswith("guard ring: FAIL ")
    assert message in lines[-1]
    assert not any(" = " in line for line in lines)
    with pytest.raises(rule.RuleError, match=message):
        rule.check(path)


def test_failing_cell_among_good_ones_prints_no_figures(tmp_path, capsys):
    layout, _ = built(PAIR)
    good = write(layout, tmp_path / f"{PAIR}.gds")
    code, lines = run(capsys, good, missing(tmp_path), good)
    assert code == 1
    assert not any(" = " in line for line in lines)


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
    assert message in (lines[-1] if code else "\n".join(lines))
