"""Register file column layout"""

from dataclasses import dataclass

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout import bitcell, comparator, periphery_column
from vinprim.layout.block_wiring import VIA2, VIA2_PAD, WIDE, Pen, labels_of, riser, via1, via2
from vinprim.layout.comparator import RISER_COLUMNS, RISER_PITCH
from vinprim.periphery.column import BITLINE_B_X, BITLINE_X, COLUMN_WIDTH, LINE_WIDTH, VSS_X
from vinprim.periphery.column_block import ColumnBlock
from vinprim.primitives.params import BITCELL, BitcellTile

R = tech.rule

# The pair's axis, which the comparator's axis meets, and each line's distance from it
AXIS = round((BITLINE_X + BITLINE_B_X) / 2, 4)
SPLIT = round((BITLINE_B_X - BITLINE_X) / 2, 4)

# Comparator riser columns from its axis: the inputs, and the clk risers that continue the shields
INPUT_X = round(RISER_COLUMNS["inn"] * RISER_PITCH, 4)
SHIELD_X = round(RISER_COLUMNS["clk"] * RISER_PITCH, 4)

# Routing channel under each write driver, in y from the driver's far edge: the vss roof, the jog
# of both lines, and the comparator's near edge. The stubs' via2 sits this far from the axis, so
# the two jogs keep m3.2 between their inner ends.
ROOF = -0.5
JOG = round(ROOF - WIDE - R("m3.2"), 4)
COMPARATOR_EDGE = round(JOG - WIDE / 2 - R("m3.2"), 4)
STUB_VIA = round(R("m3.2") / 2 + VIA2 / 2 + R("m3.4"), 4)

# The vdd trunk on the right, met2
TRUNK_WIDTH = 0.5
TRUNK_SPACE = 0.3

# Wordline met1 height, as the tile draws it
WORDLINE = bitcell.MCON_ACROSS


@dataclass
class Parts:
    """The cells of the column, drawn once and placed for both ports."""

    tile: db.Cell
    frame: bitcell.TileFrame
    precharge: db.Cell
    write_driver: db.Cell
    comparator: db.Cell
    sense: comparator.ComparatorLayout


def make_parts(layout: db.Layout, name: str, params: ColumnBlock) -> Parts:
    tile_params = BitcellTile(BITCELL, rows=params.rows, columns=1)
    _, tile = bitcell.build(f"{name}_tile", tile_params, layout, exits=True)
    frame = bitcell.TileFrame(bitcell.plan(BITCELL), params.rows, 1)
    precharge = periphery_column.precharge(layout, f"{name}_precharge", params.precharge)
    write_driver = periphery_column.write_driver(layout, f"{name}_write_driver", params.write_driver)

    # Copy the comparator in from its own layout, keeping its generator for the riser positions
    sense = comparator.ComparatorLayout()
    source = sense.build()
    copy = layout.create_cell(f"{name}_comparator")
    copy.copy_tree(source)
    return Parts(tile, frame, precharge, write_driver, copy, sense)


@dataclass(frozen=True)
class Heights:
    """Port A's heights in the top cell: each column cell's bottom edge and the comparator's origin."""

    precharge: float
    write_driver: float
    comparator: float

    def flipped(self, y: float) -> float:
        """A height in the comparator's own coordinates, in the top cell."""
        return round(self.comparator - y, 4)


def heights(parts: Parts) -> Heights:
    precharge = round(-bitcell.EDGE - parts.precharge.dbbox().height(), 4)
    write_driver = round(precharge - parts.write_driver.dbbox().height(), 4)
    comparator = round(write_driver + COMPARATOR_EDGE + parts.sense.top.cell.dbbox().bottom, 4)
    return Heights(precharge, write_driver, comparator)


def draw_port(pen: Pen, parts: Parts, names: dict[str, str]) -> None:
    """Port A's column cells, channel, routes and comparator below the tile, drawn through the pen."""
    at = heights(parts)
    down = at.flipped
    tile_bottom = -bitcell.EDGE

    # Place the precharge under the tile and the write driver under the precharge
    pen.place(parts.precharge, db.DTrans(0.0, at.precharge))
    pen.place(parts.write_driver, db.DTrans(0.0, at.write_driver))

    # Join bl, bl_b and vss to the tile's lines across its bottom edge
    pen.box("met2", BITLINE_X - LINE_WIDTH / 2, tile_bottom, BITLINE_X + LINE_WIDTH / 2, 0.0)
    pen.box("met2", BITLINE_B_X - LINE_WIDTH / 2, tile_bottom, BITLINE_B_X + LINE_WIDTH / 2, 0.0)
    strap = round(tile_bottom + 0.07, 4)
    pen.box("met2", VSS_X - LINE_WIDTH / 2, tile_bottom, VSS_X + LINE_WIDTH / 2, strap)

    # Place the comparator upside down, its tail towards the channel and its axis on the pair's
    pen.place(parts.comparator, db.DTrans(db.DTrans.M0, db.DVector(AXIS, at.comparator)))

    # Attach both lines at one height, where the later of the two input risers starts
    attach = down(max(riser(parts.sense, net, side).bottom for net, side in (("inp", -1), ("inn", 1))))
    roof, jog = round(at.write_driver + ROOF, 4), round(at.write_driver + JOG, 4)

    # Draw the vss shields beside the stubs, stepping out below the roof to clear the stubs'
    # via2 pads, and the roof that joins them over the jogs
    vss_x = parts.sense.riser_x["vss"]
    step = round(STUB_VIA + VIA2_PAD[0] / 2 + R("m2.2") + LINE_WIDTH / 2, 4)
    for side in (-1, 1):
        x = round(AXIS + side * (VSS_X - AXIS), 4)
        pen.box("met2", x - LINE_WIDTH / 2, roof, x + LINE_WIDTH / 2, at.write_driver)
        via2(pen, x, roof)
        x = round(AXIS + side * step, 4)
        pen.box("met2", x - LINE_WIDTH / 2, jog - VIA2_PAD[1] / 2, x + LINE_WIDTH / 2, roof)
    pen.box("met3", AXIS - vss_x - WIDE / 2, roof - WIDE / 2, AXIS + vss_x + WIDE / 2, roof + WIDE / 2)

    # Drop the roof onto the comparator's vss risers, and run the shields down to its clk risers
    vss_bottom = min(s.bottom for s in parts.sense.wiring.risers if s.net == "vss")
    clk_bottom = riser(parts.sense, "clk").bottom
    for side in (-1, 1):
        x = round(AXIS + side * vss_x, 4)
        pen.box("met3", x - WIDE / 2, down(vss_bottom + WIDE), x + WIDE / 2, roof)
        x = round(AXIS + side * SHIELD_X, 4)
        pen.box("met3", x - WIDE / 2, down(clk_bottom - R("m3.2")), x + WIDE / 2, roof)

    # Draw each line: a met2 stub from the write driver's edge, a met3 jog out to its input's
    # column, and a met3 run down to the attachment, one the mirror image of the other
    for side, net in ((-1, names["bl"]), (1, names["bl_b"])):
        line_x = round(AXIS + side * SPLIT, 4)
        via_x = round(AXIS + side * STUB_VIA, 4)
        input_x = round(AXIS + side * INPUT_X, 4)
        pen.box("met2", line_x - LINE_WIDTH / 2, jog, line_x + LINE_WIDTH / 2, at.write_driver)
        via2(pen, via_x, jog)
        inner = round(via_x - side * (VIA2 / 2 + R("m3.4")), 4)
        outer = round(input_x + side * WIDE / 2, 4)
        pen.box("met3", min(inner, outer), jog - WIDE / 2, max(inner, outer), jog + WIDE / 2)
        pen.box("met3", input_x - WIDE / 2, attach, input_x + WIDE / 2, jog + WIDE / 2)
        pen.pin("met3", net, input_x, round(attach + WIDE / 2, 4), WIDE, WIDE)

    # Label the port's clock, write enable, data, sense clock and output
    for cell, y, ports in ((parts.precharge, at.precharge, {"clk": "clk"}),
                           (parts.write_driver, at.write_driver, {"wen": "wen", "din_q": "din"})):
        found = labels_of(cell.layout(), cell)
        for port, key in ports.items():
            metal, x, label_y = found[port]
            width = LINE_WIDTH if metal == "met2" else 0.3
            pen.pin(metal, names[key], x, round(y + label_y, 4), width, width)
    found = labels_of(parts.comparator.layout(), parts.comparator)
    for port, key in (("clk", "sense"), ("q", "dout")):
        metal, x, y = found[port]
        pen.pin(metal, names[key], round(AXIS + x, 4), down(y), WIDE, WIDE)


def build(name: str, params: ColumnBlock, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The column with both ports, its centre line at x = 0 and the array's bottom at y = 0."""
    if not isinstance(params, ColumnBlock):
        raise ValueError(f"params: {params!r} is not a ColumnBlock")
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    parts = make_parts(layout, name, params)
    top = Canvas(layout, name)
    frame = parts.frame
    half = round(COLUMN_WIDTH / 2, 4)
    at = heights(parts)

    # Place the tile, column 0's centre on x = 0
    top.place(parts.tile, -half, 0.0)

    # Draw port A below the tile and port B above it, turned half a turn about the array's centre
    middle = round(frame.array_height / 2, 4)
    turn = db.DTrans(db.DTrans.R180, db.DVector(0.0, 2 * middle))
    for trans, suffix in ((db.DTrans(), "a"), (turn, "b")):
        names = {"bl": f"bl{suffix}", "bl_b": f"bl{suffix}_b", "clk": f"clk{suffix}", "wen": f"wen{suffix}",
                 "din": f"din{suffix}", "sense": f"sense{suffix}", "dout": f"dout{suffix}"}
        draw_port(Pen(top, trans), parts, names)
    box = top.cell.dbbox()
    left = round(box.left, 4)

    # Run the vdd trunk up the right side, clear of port B's comparator, and tie both
    # comparators' top vdd tracks to it
    trunk_left = round(box.right + TRUNK_SPACE, 4)
    trunk_right = round(trunk_left + TRUNK_WIDTH, 4)
    trunk_x = round((trunk_left + trunk_right) / 2, 4)
    vdd = max(parts.sense.tracks["vdd"])
    track = next(t for t in parts.sense.wiring.tracks if t.net == "vdd" and abs((t.bottom + t.top) / 2 - vdd) < 1e-6)
    reach = round((track.top - track.bottom) / 2, 4)
    a_y = at.flipped(vdd)
    b_y = round(2 * middle - a_y, 4)
    top.box("met2", round(AXIS + track.right, 4), a_y - reach, trunk_right, a_y + reach)
    top.box("met2", round(-AXIS - track.left, 4), b_y - reach, trunk_right, b_y + reach)
    top.box("met2", trunk_left, a_y - reach, trunk_right, b_y + reach)

    # Tie each column cell's n-tap rail and each of the tile's vdd lines to the trunk
    rails = []
    for cell, y in ((parts.precharge, at.precharge), (parts.write_driver, at.write_driver)):
        _, _, rail_y = labels_of(layout, cell)["vdd"]
        rails += [round(y + rail_y, 4), round(2 * middle - y - rail_y, 4)]
    for y in rails:
        top.box("met1", half, y - devices.RING_TAP / 2, trunk_x, y + devices.RING_TAP / 2)
        via1(top, trunk_x, y)
    tile_right = round(frame.array_width - half + bitcell.TAP_COLUMN, 4)
    for y in frame.vdd_lines:
        top.box("met1", tile_right, y - WORDLINE / 2, trunk_x, y + WORDLINE / 2)
        via1(top, trunk_x, y)

    # Run wla out to the left edge and wlb out to the right edge
    tile_left = round(-half - bitcell.TAP_COLUMN, 4)
    for row in range(params.rows):
        wla, wlb = (frame.row_y(row, y) for y in frame.plan.wordline_y)
        top.box("met1", left, wla - WORDLINE / 2, tile_left, wla + WORDLINE / 2)
        top.box("met1", tile_right, wlb - WORDLINE / 2, trunk_right, wlb + WORDLINE / 2)
        top.centered("met1_pin", left + 0.15, wla, 0.3, WORDLINE)
        top.label("met1_label", f"wla_{row}", left + 0.15, wla)
        top.centered("met1_pin", trunk_right - 0.15, wlb, 0.3, WORDLINE)
        top.label("met1_label", f"wlb_{row}", trunk_right - 0.15, wlb)

    # Label the supplies, vdd on the trunk and vss on port A's roof
    top.centered("met2_pin", trunk_x, middle, TRUNK_WIDTH, 0.3)
    top.label("met2_label", "vdd", trunk_x, middle)
    top.centered("met3_pin", AXIS, round(at.write_driver + ROOF, 4), 0.3, WIDE)
    top.label("met3_label", "vss", AXIS, round(at.write_driver + ROOF, 4))
    return layout, top.cell
