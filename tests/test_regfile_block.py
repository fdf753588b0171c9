"""Register file block checks"""

import re
from collections import Counter

import klayout.db as db
import pytest

from test_layout_counts import layout_fingers, region, schematic_fingers
from test_regfile_column import flat_devices, subcircuits
from vinprim import tech
from vinprim.layout import comparator, regfile
from vinprim.periphery.column import Precharge, WriteDriver
from vinprim.regfile.block import CELLS, RegisterFile

NAME = "regfile"
PARAMS = CELLS[NAME]
LABEL_METALS = ("met1", "met2", "met3", "met4")
ROUTE_LAYERS = ("met2", "via2", "met3")
BITCELL_DEVICES = 8
COMPARATORS = 2 * PARAMS.columns

# Size of the drawn block, um, and the tolerance on the two lines of a pair, um
AREA = (142.24, 230.26)
EXACT = 1e-6


@pytest.fixture(scope="module")
def built():
    print(f"drawing {NAME} with {PARAMS}")
    layout, top = regfile.build(NAME, PARAMS)
    layout.update()
    box = top.dbbox()
    print(f"  {box.width():.3f} x {box.height():.3f} um")
    return layout, top


@pytest.fixture(scope="module")
def parts():
    """The block's cells and heights, as the layout draws them."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = regfile.make_parts(layout, "parts", PARAMS)
    at = regfile.heights(drawn)
    return drawn, at, regfile.attachment(drawn, at)


def layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech.layer(name))


def top_labels(layout: db.Layout, top: db.Cell) -> dict[str, list[tuple[str, db.Point]]]:
    """The top cell's own labels on the metals, by text."""
    found = {}
    for metal in LABEL_METALS:
        for shape in top.shapes(layer(layout, f"{metal}_label")).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    return found


# Parameter checks

BAD_CASES = [
    ("rows", 7),
    ("rows", 16),
    ("rows", True),
    ("rows", 8.0),
    ("columns", 4),
    ("columns", "8"),
    ("precharge", WriteDriver()),
    ("write_driver", Precharge()),
    ("kit", "nokit"),
]


@pytest.mark.parametrize("argument, value", BAD_CASES, ids=[f"{name}={value!r}" for name, value in BAD_CASES])
def test_bad_argument_is_named(argument, value):
    print(f"making a RegisterFile with {argument}={value!r}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        RegisterFile(**{argument: value})


def test_signed_off_cell_is_the_default():
    print(f"cells: {CELLS}")
    assert CELLS == {NAME: RegisterFile()}


def test_unknown_parameters_are_refused():
    print("drawing the block from a precharge's parameters")
    with pytest.raises(ValueError, match="^params:"):
        regfile.build(NAME, Precharge())


def test_port_order():
    ports = PARAMS.ports
    print(f"{len(ports)} ports: {' '.join(ports)}")
    assert ports[:4] == ("bla_0", "bla_b_0", "blb_0", "blb_b_0")
    assert ports[32:36] == ("clka", "clkb_port", "wea", "web")
    assert ports[-4:] == ("sensea", "senseb", "vdd", "vss")
    assert len(ports) == len(set(ports)) == 78


# Devices

def test_schematic_holds_every_device_and_the_ports(schematics):
    text = (schematics / f"{NAME}.spice").read_text()
    bodies = subcircuits(text)
    count, _ = flat_devices(bodies, NAME)
    per_port = {part: flat_devices(bodies, f"{NAME}_{part}")[0] for part in
                ("port_latches", "port_decoder", "port_write_enable", "port_delay_chain", "column_precharge",
                 "column_write_driver", "column_buffer")}
    sense, _ = flat_devices(bodies, "comparator")
    columns = per_port["column_precharge"] + per_port["column_write_driver"] + per_port["column_buffer"] + sense
    logic = sum(per_port[part] for part in ("port_latches", "port_decoder", "port_write_enable", "port_delay_chain"))
    wanted = PARAMS.rows * PARAMS.columns * BITCELL_DEVICES + 2 * (logic + PARAMS.columns * columns)
    header = re.search(rf"^\.SUBCKT {NAME} (.*)$", text, re.M | re.I)
    print(f"{NAME}: {count} devices, expected {wanted}: {per_port}, {sense} in each comparator")
    assert count == wanted
    assert tuple(header.group(1).split()) == PARAMS.ports


def test_layout_draws_the_schematic_fingers(built, schematics):
    layout, top = built
    drawn = layout_fingers(layout, top)

    # Take out every comparator's dummies, which the schematic leaves out
    print("drawing the comparator for its dummies")
    sense = comparator.ComparatorLayout()
    sense.build()
    for row in sense.drawn_rows():
        for _ in row.tied:
            drawn[(row.kind, round(row.finger_width, 3), round(row.length, 3))] -= COMPARATORS
    for width, count in sense.dummy_resistors:
        drawn[("res_high_po", width)] -= COMPARATORS * count
    drawn = +drawn

    _, wanted = flat_devices(subcircuits((schematics / f"{NAME}.spice").read_text()), NAME)
    print(f"layout:    {sum(drawn.values())} fingers and segments")
    print(f"schematic: {sum(wanted.values())} fingers and segments")
    for key in sorted(set(drawn) | set(wanted)):
        print(f"  {key}: layout {drawn[key]}, schematic {wanted[key]}")
    assert drawn == wanted


# Labels and size

def test_every_port_is_labelled_once_on_metal(built):
    layout, top = built
    found = Counter()
    for text, places in top_labels(layout, top).items():
        for metal, point in places:
            found[text] += 1
            under = region(layout, top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            assert not under.is_empty(), f"{text} on {metal} has no {metal} under it"
    print(f"labels: {sum(found.values())} on {len(found)} nets")
    assert found == Counter(PARAMS.ports)


def test_block_area(built):
    _, top = built
    box = top.dbbox()
    area = box.width() * box.height()
    print(f"{NAME}: {box.width():.3f} x {box.height():.3f} um, {area:.0f} um2")
    assert (round(box.width(), 3), round(box.height(), 3)) == AREA


# Routes

def own_region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.shapes(layer(layout, name))).merged()


@pytest.fixture(scope="module")
def owned(built):
    layout, top = built
    return {name: own_region(layout, top, name) for name in ROUTE_LAYERS}


def route(layout: db.Layout, top: db.Cell, owned: dict, net: str) -> dict[str, db.Region]:
    """The top cell's own met2, via2 and met3 that connect to a net's label, without the cells it places."""
    metal, point = top_labels(layout, top)[net][0]
    picked = {name: db.Region() for name in ROUTE_LAYERS}
    picked[metal] = owned[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    size = -1
    while size != sum(found.count() for found in picked.values()):
        size = sum(found.count() for found in picked.values())
        picked["via2"] = owned["via2"].interacting(picked["met2"] + picked["met3"])
        picked["met2"] = (owned["met2"].interacting(picked["via2"]) + picked["met2"]).merged()
        picked["met3"] = (owned["met3"].interacting(picked["via2"]) + picked["met3"]).merged()
    return picked


def all_routes():
    frame = regfile.make_parts(db.Layout(), "frame", PARAMS).frame
    return [(port, found) for port in "ab" for found in regfile.routes(port, frame)]


ROUTES = all_routes()
ROUTE_IDS = [found.names[0] for _, found in ROUTES]


@pytest.mark.parametrize("port, pair", ROUTES, ids=ROUTE_IDS)
def test_both_lines_of_a_pair_have_one_length_on_each_layer(parts, port, pair):
    _, at, attach = parts
    lengths = regfile.route_lengths(pair, at, attach)
    for net, found in lengths.items():
        print(f"{net}: {found['met2']:.3f} um of met2, {found['met3']:.3f} um of met3, level {pair.level}")
    first, second = (lengths[net] for net in pair.names)
    for name in ("met2", "met3"):
        assert first[name] == pytest.approx(second[name], abs=EXACT)


@pytest.mark.parametrize("port, pair", ROUTES, ids=ROUTE_IDS)
def test_drawn_lines_of_a_pair_match_layer_by_layer(built, owned, port, pair):
    layout, top = built
    shapes = {net: route(layout, top, owned, net) for net in pair.names}
    measured = {}
    for net, found in shapes.items():
        measured[net] = {name: (found[name].count() if name == "via2" else 0,
                                round(found[name].area() * layout.dbu ** 2, 4)) for name in ROUTE_LAYERS}
        print(f"{net}: {measured[net]}")
    first, second = (measured[net] for net in pair.names)
    assert all(first[name][1] > 0 for name in ROUTE_LAYERS), "a layer of the route is missing"
    assert first == second


def test_comparators_sit_on_their_routes(built):
    layout, top = built
    turn = db.DTrans(db.DTrans.R180, db.DVector(PARAMS.columns * 1.85, PARAMS.rows * 5.345))
    wanted = sorted(round((db.DTrans() if port == "a" else turn).trans(db.DPoint(pair.comparator_x, 0)).x, 3)
                    for port, pair in ROUTES)
    placed = sorted(round(instance.dcplx_trans.disp.x, 3) for instance in top.each_inst()
                    if instance.cell.name == f"{NAME}_comparator")
    print(f"comparator axes {placed}")
    assert placed == wanted


@pytest.fixture(scope="module")
def traced(built):
    """The flat layout's metal nets, the cells it places included."""
    layout, top = built
    print("tracing the metal nets of a flat copy")
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    cell.copy_tree(top)
    cell.flatten(True)
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    names = ("met1", "via", "met2", "via2", "met3", "via3", "met4")
    metals = {name: tracer.make_layer(layer(flat, name), name) for name in names}
    for name in names:
        tracer.connect(metals[name])
    for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")):
        tracer.connect(metals[lower], metals[cut])
        tracer.connect(metals[cut], metals[upper])
    tracer.extract_netlist()
    return tracer, metals


def net_met3(layout, top, traced, net: str) -> db.Region:
    tracer, metals = traced
    metal, point = top_labels(layout, top)[net][0]
    found = tracer.probe_net(metals[metal], point)
    assert found is not None, f"{net}: no net under its label"
    return tracer.shapes_of_net(found, metals["met3"], True)


def covered(probe: db.DBox, shapes: db.Region, dbu: float, vertical: bool) -> float:
    """The share of a probe strip's length that shapes cross."""
    box = db.Box(probe.to_itype(dbu))
    hit = (db.Region(box) & shapes).merged()
    if vertical:
        spans = [(p.bbox().bottom, p.bbox().top) for p in hit.each()]
        length = box.height()
    else:
        spans = [(p.bbox().left, p.bbox().right) for p in hit.each()]
        length = box.width()
    spans.sort()
    total, reach = 0, None
    for low, high in spans:
        if reach is None or low > reach:
            total += high - low
            reach = high
        elif high > reach:
            total += high - reach
            reach = high
    return total / length


@pytest.mark.parametrize("port, pair", ROUTES, ids=ROUTE_IDS)
def test_every_run_has_its_partner_on_one_side_and_vss_on_the_other(built, traced, parts, port, pair):
    layout, top = built
    _, at, attach = parts
    turn = db.DTrans() if port == "a" else db.DTrans(db.DTrans.R180, db.DVector(PARAMS.columns * 1.85,
                                                                                 PARAMS.rows * 5.345))
    vss = net_met3(layout, top, traced, "vss")
    sense = net_met3(layout, top, traced, f"sense{port}")
    lines = {net: net_met3(layout, top, traced, net) for net in pair.names}
    boxes = regfile.route_boxes(pair, at, attach)
    space = regfile.SPACES[pair.level]
    for net in pair.names:
        side = pair.side_of(net)
        partner = lines[pair.names[1] if net == pair.names[0] else pair.names[0]]
        met3 = [db.DBox(*box) for name, box in boxes[net] if name == "met3"]
        horizontal = max((box for box in met3 if box.width() > box.height()), key=lambda box: box.width())
        run = met3[-1]
        upper = pair.upper(side)

        # Probe a strip one spacing and a line width each side of the horizontal run, inside its corners
        inner = db.DBox(horizontal.left + 1.0, horizontal.bottom, horizontal.right - 1.0, horizontal.top)
        above = db.DBox(inner.left, inner.top + space, inner.right, inner.top + space + regfile.THIN)
        below = db.DBox(inner.left, inner.bottom - space - regfile.THIN, inner.right, inner.bottom - space)
        outside, toward = (above, below) if upper else (below, above)
        shield = covered(turn * outside, vss, layout.dbu, vertical=False)
        twin = covered(turn * toward, partner, layout.dbu, vertical=False)
        print(f"{net}: level {pair.level} run of {horizontal.width():.2f} um, vss beside it for {shield:.0%}, "
              f"its partner for {twin:.0%}")
        assert shield == pytest.approx(1.0) and twin == pytest.approx(1.0)

        # Probe out from the lane under the via row, where the column's edge carries the shield
        lane = next(box for box in met3 if box.height() > box.width() and box.top == pytest.approx(at.via_row))
        top = min(lane.top, at.shield_top)
        if top - lane.bottom > regfile.pitch(pair.level) + 1.0:
            outward = lane.right if side > 0 else lane.left
            gap = regfile.HALF - regfile.THIN / 2 - (regfile.LANE + regfile.THIN / 2)
            # The upper line's shield turns off a pitch above the lane's own corner
            bottom = lane.bottom + regfile.pitch(pair.level) + regfile.THIN
            strip = db.DBox(min(outward + side * gap, outward + side * (gap + regfile.THIN)), bottom,
                            max(outward + side * gap, outward + side * (gap + regfile.THIN)), top)
            shield = covered(turn * strip, vss, layout.dbu, vertical=True)
            print(f"{net}: lane of {strip.height():.2f} um, vss beside it for {shield:.0%}")
            assert shield == pytest.approx(1.0)

        # Probe out from the run down to the comparator, which has vss beside it and then its clk riser
        outward = pair.comparator_x + side * (regfile.INPUT_X + regfile.WIDE / 2)
        strip = db.DBox(min(outward, outward + side * 1.5), run.bottom, max(outward, outward + side * 1.5),
                        run.top - regfile.WIDE)
        shield = covered(turn * strip, vss + sense, layout.dbu, vertical=True)
        print(f"{net}: run of {strip.height():.2f} um to the comparator, vss or its clk beside it for {shield:.0%}")
        assert shield > 0.95
