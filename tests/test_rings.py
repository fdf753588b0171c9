"""Guard ring cells"""

import klayout.db as db
import pytest

from vinprim import devices, tech
from vinprim.layout import rings
from vinprim.primitives.params import RINGS, GuardRing


def region(layout, cell, name):
    number, datatype = tech.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def ring_problems(layout, cell, params) -> list[str]:
    """What keeps a drawn ring from being one closed, contacted loop on its net."""
    problems = []
    layout.update()

    # Closed loops on tap, li and met1
    for name in ("tap", "li", "met1"):
        polygons = list(region(layout, cell, name).merged().each())
        holes = sum(polygon.holes() for polygon in polygons)
        if len(polygons) != 1 or holes != 1:
            problems.append(f"{name}: {len(polygons)} polygons with {holes} holes, expected one loop")

    # Cuts on every side
    box = region(layout, cell, "tap").bbox().to_dtype(layout.dbu)
    tap = devices.RING_TAP
    sides = {
        "bottom": db.DBox(box.left, box.bottom, box.right, box.bottom + tap + 0.2),
        "top": db.DBox(box.left, box.top - tap - 0.2, box.right, box.top),
        "left": db.DBox(box.left, box.bottom + tap + 0.2, box.left + tap + 0.2, box.top - tap - 0.2),
        "right": db.DBox(box.right - tap - 0.2, box.bottom + tap + 0.2, box.right, box.top - tap - 0.2),
    }
    for side, area in sides.items():
        window = db.Region(area.to_itype(layout.dbu))
        for cut in ("licon", "mcon"):
            if (region(layout, cell, cut) & window).is_empty():
                problems.append(f"{side} side has no {cut}")

    # Implant and well
    implant = "psdm" if params.kind == "ptap" else "nsdm"
    if not (region(layout, cell, "tap") - region(layout, cell, implant)).is_empty():
        problems.append(f"tap not covered by {implant}")
    well = region(layout, cell, "nwell")
    if params.kind == "ntap" and not (db.Region(cell.bbox()) - well.sized(nm(tech.rule("difftap.10")))).is_empty():
        problems.append("n-well does not cover the ring and its opening")
    if params.kind == "ptap" and not well.is_empty():
        problems.append("a p-tap ring carries an n-well")

    # One net, named by the ring's label
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*tech.layer(name)), name)
              for name in ("tap", "licon", "li", "mcon", "met1")}
    labels = extractor.make_text_layer(layout.layer(*tech.layer("met1_label")), "met1_label")
    extractor.connect(layers["tap"])
    for lower, cut, upper in (("tap", "licon", "li"), ("li", "mcon", "met1")):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["met1"], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    nets = [net for net in circuit.each_net()]
    names = sorted(net.name or "" for net in nets)
    if names != [params.net]:
        problems.append(f"nets {names}, expected only {params.net}")
    return problems


def nm(value: float) -> int:
    return int(round(value / devices.DBU))


@pytest.mark.parametrize("name", list(RINGS))
def test_ring_is_one_contacted_loop_on_its_net(name):
    print(f"checking {name}")
    layout, cell = rings.build(name, RINGS[name])
    assert ring_problems(layout, cell, RINGS[name]) == []


def test_ring_with_a_gap_fails():
    print("cutting one grid step out of the bottom side of a p-tap ring")
    params = RINGS["ring_ptap_small"]
    layout, cell = rings.build("gap", params)
    gap = db.Region(db.Box(nm(1.0), nm(-1.0), nm(1.0 + tech.GRID), nm(0.0)))
    for name in ("tap", "li", "met1"):
        index = layout.layer(*tech.layer(name))
        for child in [cell] + [layout.cell(i) for i in cell.each_child_cell()]:
            shapes = db.Region(child.shapes(index))
            child.shapes(index).clear()
            child.shapes(index).insert(shapes - gap)
    problems = ring_problems(layout, cell, params)
    print(f"  {problems}")
    assert any(problem.startswith("tap:") for problem in problems)


def test_ring_without_cuts_on_one_side_fails():
    print("removing the contacts of the left side of an n-tap ring")
    params = RINGS["ring_nwell_medium"]
    layout, cell = rings.build("bare", params)
    side = db.Region(db.Box(nm(-1.0), nm(0.0), nm(0.0), nm(params.inner_height)))
    for name in ("licon", "mcon"):
        index = layout.layer(*tech.layer(name))
        for child in [layout.cell(i) for i in cell.each_child_cell()]:
            shapes = db.Region(child.shapes(index))
            child.shapes(index).clear()
            child.shapes(index).insert(shapes - side)
    problems = ring_problems(layout, cell, params)
    print(f"  {problems}")
    assert "left side has no licon" in problems and "left side has no mcon" in problems


def test_ring_labelled_on_another_net_fails():
    print("labelling a p-tap ring vdd")
    params = RINGS["ring_ptap_small"]
    layout, cell = rings.build("wrong", GuardRing("ntap", params.inner_width, params.inner_height))
    problems = ring_problems(layout, cell, params)
    print(f"  {problems}")
    assert any("expected only vss" in problem for problem in problems)


@pytest.mark.parametrize("kind, changes, argument", [
    ("ptap", {"inner_width": 0.265}, "inner_width"),
    ("ptap", {"inner_height": 0.272}, "inner_height"),
    ("ntap", {"inner_width": 0.835}, "inner_width"),
    ("ptap", {"kind": "pwell"}, "kind"),
    ("ptap", {"kit": "nokit"}, "kit"),
    ("ptap", {"inner_width": True}, "inner_width"),
])
def test_bad_ring_names_its_argument(kind, changes, argument):
    print(f"making a {kind} ring with {changes}")
    arguments = dict(kind=kind, inner_width=2.0, inner_height=2.0)
    arguments.update(changes)
    with pytest.raises(ValueError, match=f"^{argument}:"):
        GuardRing(**arguments)


def test_smallest_openings_pass():
    print("making the smallest p-tap and n-tap rings")
    assert GuardRing("ptap", 0.27, 0.27).net == "vss"
    assert GuardRing("ntap", 0.84, 0.84).net == "vdd"
