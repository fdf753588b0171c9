"""Device layer argument checks"""

import klayout.db as db
import pytest

from vinprim import devices, tech


@pytest.fixture
def layout():
    result = db.Layout()
    result.dbu = devices.DBU
    return result


def mos(layout, **changes):
    arguments = dict(kind="nfet_01v8", finger_width=0.42, length=0.15, fingers=1)
    arguments.update(changes)
    return devices.mos(layout, "device", **arguments)


# Transistors

def test_smallest_transistor_passes(layout):
    print("drawing a 0.42 x 0.15 um nfet and pfet, one finger")
    assert mos(layout).finger_width == 0.42
    assert mos(layout, kind="pfet_01v8").length == 0.15


@pytest.mark.parametrize("argument, value", [
    ("finger_width", 0.415),
    ("length", 0.145),
    ("finger_width", 0.422),
    ("length", 0.151),
    ("fingers", 0),
    ("kind", "nfet_99v9"),
    ("kit", "nokit"),
])
def test_bad_transistor_names_its_argument(layout, argument, value):
    print(f"drawing an nfet with {argument}={value}")
    with pytest.raises(ValueError, match=argument):
        mos(layout, **{argument: value})


def test_low_threshold_row_covers_its_gates_with_lvtn(layout):
    print("drawing a two-finger nfet_01v8_lvt and checking its lvtn")
    row = mos(layout, kind="nfet_01v8_lvt", finger_width=0.84, fingers=2)
    lvtn = db.Region(row.cell.begin_shapes_rec(layout.layer(*tech.layer("lvtn"))))
    diff = db.Region(row.cell.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
    assert not lvtn.is_empty()
    assert (diff.sized(devices.nm(tech.rule("lvtn.4b"))) - lvtn).is_empty()


def test_standard_rows_draw_no_lvtn(layout):
    for kind in ("nfet_01v8", "pfet_01v8"):
        print(f"drawing a {kind} and checking that it has no lvtn")
        row = mos(layout, kind=kind)
        assert db.Region(row.cell.begin_shapes_rec(layout.layer(*tech.layer("lvtn")))).is_empty()


def test_finger_row_needs_one_more_column_than_gates(layout):
    with pytest.raises(ValueError, match="diffusion_nets"):
        devices.finger_row(layout, "row", "nfet_01v8", 1.0, 0.15, ["s", "d"], ["g", "g"])


def test_dummy_gate_on_its_column_is_tied(layout):
    print("drawing a row with a dummy at each end")
    row = devices.finger_row(layout, "row", "nfet_01v8", 1.0, 0.15, ["s", "s", "d", "s", "s"], ["s", "g", "g", "s"])
    assert row.tied == [0, 3]


# Rings

def test_smallest_rings_pass(layout):
    print("drawing the smallest p-tap and n-tap rings")
    devices.guard_ring(layout, "ptap", "ptap", 0.27, 0.27)
    devices.guard_ring(layout, "ntap", "ntap", 0.84, 0.84)


@pytest.mark.parametrize("argument, value", [
    ("inner_width", 0.265),
    ("inner_height", 0.263),
    ("kind", "psub"),
    ("kit", "nokit"),
])
def test_bad_ring_names_its_argument(layout, argument, value):
    arguments = dict(kind="ptap", inner_width=1.0, inner_height=1.0)
    arguments[argument] = value
    with pytest.raises(ValueError, match=argument):
        devices.guard_ring(layout, "ring", **arguments)


# Resistors

def test_resistor_widths_of_the_models_pass(layout):
    print("drawing a res_high_po segment of each model width")
    for width in (0.35, 0.69, 1.41, 2.85, 5.73):
        devices.res_high_po(layout, f"r{width}", width, 0.5)


@pytest.mark.parametrize("argument, value", [
    ("width", 1.0),
    ("length", 0.495),
    ("length", 2.002),
    ("kit", "nokit"),
])
def test_bad_resistor_names_its_argument(layout, argument, value):
    arguments = dict(width=1.41, length=2.0)
    arguments[argument] = value
    with pytest.raises(ValueError, match=argument):
        devices.res_high_po(layout, "r", **arguments)


# Via stacks

def test_via_stack_needs_rising_layers(layout):
    canvas = devices.Canvas(layout, "stack")
    devices.via_stack(canvas, 0, 0, "li", "met3")
    with pytest.raises(ValueError, match="bottom, top"):
        devices.via_stack(canvas, 0, 0, "met2", "met1")


@pytest.mark.xfail(strict=True, reason="finger_row accepts a length on the 5 nm grid but centres each gate on the "
                   "grid, so a length of an odd number of 5 nm steps puts both gate edges 2.5 nm off it")
@pytest.mark.parametrize("length", [0.155, 0.185])
def test_gate_edges_stay_on_the_grid(layout, length):
    row = devices.finger_row(layout, f"row_{round(length * 1000)}", "nfet_01v8", 1.0, length,
                             ["s", "d", "s", "d"], ["g", "g", "g"])
    poly = layout.layer(*tech.layer("poly"))
    edges = set()
    shapes = row.cell.begin_shapes_rec(poly)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        edges.update((box.left, box.right))
        shapes.next()
    print(f"gate length {length} um, poly edges off the 5 nm grid: {sorted(edge for edge in edges if edge % 5)}")
    assert all(edge % 5 == 0 for edge in edges)
