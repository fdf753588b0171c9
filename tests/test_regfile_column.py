"""Register file column checks"""

import re
from collections import Counter

import klayout.db as db
import pytest

from test_layout_counts import layout_fingers, region, schematic_fingers
from vinprim import tech
from vinprim.layout import comparator, regfile_column
from vinprim.periphery.column import Precharge, WriteDriver
from vinprim.periphery.column_block import CELLS, ROW_LIMITS, ColumnBlock

NAME = "regfile_column"
PARAMS = CELLS[NAME]
PIN_METALS = ("met1", "met2", "met3")
ROUTE_LAYERS = ("met2", "via2", "met3")
PAIRS = (("bla", "bla_b"), ("blb", "blb_b"))
BITCELL_DEVICES = 8
PRECHARGE_DEVICES = 3
WRITE_DRIVER_DEVICES = 6


@pytest.fixture(scope="module")
def built():
    print(f"drawing {NAME} with {PARAMS}")
    layout, top = regfile_column.build(NAME, PARAMS)
    layout.update()
    box = top.dbbox()
    print(f"  {box.width():.3f} x {box.height():.3f} um")
    return layout, top


def layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech.layer(name))


def top_labels(layout: db.Layout, top: db.Cell) -> dict[str, list[tuple[str, db.Point]]]:
    """The top cell's own labels on the metals, by text."""
    found = {}
    for metal in PIN_METALS:
        for shape in top.shapes(layer(layout, f"{metal}_label")).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    return found


# Parameter checks

BAD_CASES = [
    ("rows", ROW_LIMITS[0] - 1),
    ("rows", ROW_LIMITS[1] + 1),
    ("rows", ROW_LIMITS[0] - 2),
    ("rows", ROW_LIMITS[1] + 2),
    ("rows", 5),
    ("rows", True),
    ("rows", 8.0),
    ("rows", "8"),
    ("precharge", WriteDriver()),
    ("write_driver", Precharge()),
    ("kit", "nokit"),
]


@pytest.mark.parametrize("argument, value", BAD_CASES, ids=[f"{name}={value!r}" for name, value in BAD_CASES])
def test_bad_argument_is_named(argument, value):
    print(f"making a ColumnBlock with {argument}={value!r}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        ColumnBlock(**{argument: value})


@pytest.mark.parametrize("rows", ROW_LIMITS, ids=["least", "most"])
def test_row_limits_themselves_pass(rows):
    print(f"making a ColumnBlock with rows={rows}")
    assert ColumnBlock(rows=rows).rows == rows


def test_signed_off_cell_is_the_default():
    print(f"cells: {CELLS}")
    assert CELLS == {NAME: ColumnBlock()}


def test_unknown_parameters_are_refused():
    print("drawing the column from a precharge's parameters")
    with pytest.raises(ValueError, match="^params:"):
        regfile_column.build(NAME, Precharge())


# Devices

def subcircuits(text: str) -> dict[str, list[str]]:
    """The instance lines of each subcircuit."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            current = words[1]
            bodies[current] = []
        elif words[0].upper() == ".ENDS":
            current = None
        elif current is not None and words[0][0] in "xX":
            bodies[current].append(line)
    return bodies


def flat_devices(bodies: dict[str, list[str]], name: str) -> tuple[int, Counter]:
    """Devices and fingers of a subcircuit, through every level below it."""
    count, fingers = 0, Counter()
    for line in bodies[name]:
        model = line.split()[-1]
        if model in bodies:
            more, more_fingers = flat_devices(bodies, model)
            count, fingers = count + more, fingers + more_fingers
        else:
            count, fingers = count + 1, fingers + schematic_fingers(line)
    return count, fingers


def test_schematic_holds_every_device_and_the_ports(schematics):
    text = (schematics / f"{NAME}.spice").read_text()
    bodies = subcircuits(text)
    count, _ = flat_devices(bodies, NAME)
    sense, _ = flat_devices(bodies, "comparator")
    wanted = PARAMS.rows * BITCELL_DEVICES + 2 * (PRECHARGE_DEVICES + WRITE_DRIVER_DEVICES) + 2 * sense
    header = re.search(rf"^\.SUBCKT {NAME} (.*)$", text, re.M | re.I)
    print(f"{NAME}: {count} devices, expected {wanted} with {sense} in each comparator")
    print(f"  ports {header.group(1)}")
    assert count == wanted
    assert tuple(header.group(1).split()) == PARAMS.ports


def test_layout_draws_the_schematic_fingers(built, schematics):
    layout, top = built
    drawn = layout_fingers(layout, top)

    # Take out both comparators' dummies, which the schematic leaves out
    print("drawing the comparator for its dummies")
    sense = comparator.ComparatorLayout()
    sense.build()
    for row in sense.drawn_rows():
        for _ in row.tied:
            drawn[(row.kind, round(row.finger_width, 3), round(row.length, 3))] -= 2
    for width, count in sense.dummy_resistors:
        drawn[("res_high_po", width)] -= 2 * count
    drawn = +drawn

    _, wanted = flat_devices(subcircuits((schematics / f"{NAME}.spice").read_text()), NAME)
    print(f"layout:    {sum(drawn.values())} fingers and segments, {dict(drawn)}")
    print(f"schematic: {sum(wanted.values())} fingers and segments, {dict(wanted)}")
    assert drawn == wanted


# Labels

def test_every_port_is_labelled_once_on_metal(built):
    layout, top = built
    found = Counter()
    for text, places in top_labels(layout, top).items():
        for metal, point in places:
            found[text] += 1
            under = region(layout, top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            assert not under.is_empty(), f"{text} on {metal} has no {metal} under it"
    print(f"labels: {dict(found)}")
    assert found == Counter(PARAMS.ports)


@pytest.mark.parametrize("line, side", [("wla", -1), ("wlb", 1)], ids=["wla_left", "wlb_right"])
def test_wordlines_leave_their_edge_on_met1(built, line, side):
    layout, top = built
    box = top.bbox()
    edge = box.left if side < 0 else box.right
    labels = top_labels(layout, top)
    met1 = region(layout, top, "met1").merged()
    for row in range(PARAMS.rows):
        metal, point = labels[f"{line}_{row}"][0]
        piece = met1.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        reach = piece.bbox()
        others = [text for text, places in labels.items() if text != f"{line}_{row}"
                  for _, other in places if piece.interacting(db.Region(db.Box(other, other).enlarged(1, 1))).count()]
        print(f"{line}_{row}: met1 from x = {reach.left * layout.dbu:.3f} to {reach.right * layout.dbu:.3f} um "
              f"at y = {point.y * layout.dbu:.3f} um")
        assert metal == "met1"
        assert (reach.left if side < 0 else reach.right) == edge
        assert reach.left < 0 < reach.right, "the wordline stops short of the column's centre"
        assert not others, f"{line}_{row} shares its met1 with {others}"


# Routes

def own_region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.shapes(layer(layout, name))).merged()


def route(layout: db.Layout, top: db.Cell, net: str) -> dict[str, db.Region]:
    """The top cell's own met2, via2 and met3 that connect to a net's label, without the cells it places."""
    own = {name: own_region(layout, top, name) for name in ROUTE_LAYERS}
    metal, point = top_labels(layout, top)[net][0]
    picked = {name: db.Region() for name in ROUTE_LAYERS}
    picked[metal] = own[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    size = -1
    while size != sum(region.count() for region in picked.values()):
        size = sum(region.count() for region in picked.values())
        picked["via2"] = own["via2"].interacting(picked["met2"] + picked["met3"])
        picked["met2"] = (own["met2"].interacting(picked["via2"]) + picked["met2"]).merged()
        picked["met3"] = (own["met3"].interacting(picked["via2"]) + picked["met3"]).merged()
    return picked


def measures(layout: db.Layout, shapes: dict[str, db.Region]) -> dict[str, tuple]:
    """Per layer: pieces, area in um2, and the width and height of the pieces' bounding box in um."""
    result = {}
    for name, found in shapes.items():
        if not found.is_empty():
            box = found.bbox()
            result[name] = (found.count(), round(found.area() * layout.dbu ** 2, 4),
                            round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
    return result


@pytest.mark.parametrize("pair", PAIRS, ids=[pair[0] for pair in PAIRS])
def test_routes_of_a_pair_are_mirror_images(built, pair):
    layout, top = built
    labels = top_labels(layout, top)
    lines = {net: route(layout, top, net) for net in pair}
    axis = (labels[pair[0]][0][1].x + labels[pair[1]][0][1].x) // 2
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    for net in pair:
        print(f"{net}: {measures(layout, lines[net])}")
    print(f"  axis at x = {axis * layout.dbu:.3f} um")
    first, second = lines[pair[0]], lines[pair[1]]
    assert set(name for name in ROUTE_LAYERS if not first[name].is_empty()) == set(ROUTE_LAYERS)
    assert measures(layout, first) == measures(layout, second)
    for name in ROUTE_LAYERS:
        assert (first[name].transformed(mirror) ^ second[name]).is_empty(), f"{name} is not mirrored"


def test_comparators_sit_on_the_pairs_axes(built):
    layout, top = built
    labels = top_labels(layout, top)
    axes = sorted((labels[a][0][1].x + labels[b][0][1].x) // 2 for a, b in PAIRS)
    placed = sorted(instance.trans.disp.x for instance in top.each_inst()
                    if instance.cell.name == f"{NAME}_comparator")
    print(f"pair axes {[x * layout.dbu for x in axes]}, comparator axes {[x * layout.dbu for x in placed]}")
    assert placed == axes


@pytest.fixture(scope="module")
def traced(built):
    """The flat layout's met2, via2 and met3 nets, the cells it places included."""
    layout, top = built
    print("tracing the met2 to met3 nets of a flat copy")
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    cell.copy_tree(top)
    cell.flatten(True)
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    metals = {name: tracer.make_layer(layer(flat, name), name) for name in ROUTE_LAYERS}
    for name in ROUTE_LAYERS:
        tracer.connect(metals[name])
    tracer.connect(metals["met2"], metals["via2"])
    tracer.connect(metals["via2"], metals["met3"])
    tracer.extract_netlist()
    return tracer, metals


def net_shapes(layout, top, traced, net: str) -> dict[str, db.Region]:
    tracer, metals = traced
    metal, point = top_labels(layout, top)[net][0]
    found = tracer.probe_net(metals[metal], point)
    assert found is not None, f"{net}: no net under its label"
    return {name: tracer.shapes_of_net(found, metals[name], True) for name in ("met2", "met3")}


@pytest.mark.parametrize("pair, sense", [(PAIRS[0], "sensea"), (PAIRS[1], "senseb")], ids=["bla", "blb"])
def test_each_route_has_vss_or_a_mirrored_neighbour_on_its_outer_side(built, traced, pair, sense):
    layout, top = built
    labels = top_labels(layout, top)
    vss = net_shapes(layout, top, traced, "vss")
    clock = net_shapes(layout, top, traced, sense)
    axis = (labels[pair[0]][0][1].x + labels[pair[1]][0][1].x) // 2
    for net in pair:
        shapes = route(layout, top, net)
        run = max(shapes["met3"].each(), key=lambda p: p.bbox().height()).bbox()
        stub = shapes["met2"].bbox()
        outward = 1 if run.center().x > axis else -1

        # Probe a strip one spacing and a line width outside each part. The stub's vss line must
        # cover it whole, and the run's vss shield or the comparator's clk riser, which has a twin
        # beside the other line, all but the one spacing where the shield ends before the riser.
        for name, part, space, width in (("met2", stub, tech.rule("m2.2"), tech.rule("m2.1")),
                                         ("met3", run, regfile_column.WIDE, regfile_column.WIDE)):
            edge = part.right if outward > 0 else part.left
            x = edge + outward * int(round((space + width) / layout.dbu))
            probe = db.Region(db.Box(min(edge, x), part.bottom, max(edge, x), part.top))
            shielded = (probe & vss[name]).merged()
            beside = (probe & clock[name]).merged() if name == "met3" else db.Region()
            covered = [sum(p.bbox().height() for p in found.each()) * layout.dbu for found in (shielded, beside)]
            print(f"{net}: {name} run of {part.height() * layout.dbu:.3f} um, beside vss for {covered[0]:.3f} um "
                  f"and beside {sense}'s riser for {covered[1]:.3f} um")
            gap = tech.rule("m3.2") if name == "met3" else 0.0
            assert sum(covered) == pytest.approx(part.height() * layout.dbu - gap, abs=1e-6)
            assert covered[0] > 0.8 * part.height() * layout.dbu
