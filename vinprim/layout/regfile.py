"""Register file block layout"""

from dataclasses import dataclass

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout import bitcell, comparator, periphery_column, periphery_logic
from vinprim.layout.block_wiring import (VIA1_ACROSS, VIA1_ALONG, VIA2, VIA2_PAD, VIA3_PAD, WIDE, Pen, labels_of, riser,
                                         via2, via3)
from vinprim.layout.comparator import RISER_COLUMNS, RISER_PITCH
from vinprim.periphery import column, logic
from vinprim.periphery.column import BITLINE_B_X, BITLINE_X, COLUMN_WIDTH, LINE_WIDTH, VSS_X
from vinprim.primitives.params import BITCELL, BitcellTile
from vinprim.regfile.block import RegisterFile

R = tech.rule

HALF = round(COLUMN_WIDTH / 2, 4)

# Comparator riser columns from its axis: the inputs, and the clk risers that continue the run shields
INPUT_X = round(RISER_COLUMNS["inn"] * RISER_PITCH, 4)
SHIELD_X = round(RISER_COLUMNS["clk"] * RISER_PITCH, 4)

# Each pair leaves its write driver on met2, moves to the column's centre and rises to met3 at
# LANE either side of it. The lanes keep the column pitch, with a vss shield on every column edge.
INNER = round((BITLINE_B_X - BITLINE_X) / 2, 4)
THIN = R("m3.1")
LANE = round(R("m3.2") / 2 + VIA2 / 2 + R("m3.4"), 4)
VIA2_M3 = round(VIA2 + 2 * R("m3.4"), 4)

# Horizontal runs of the fan-out by level, the outermost pair's first. They are spaced well over
# the rule, widest where they are longest, because a run of up to 51 um would otherwise put most of
# its capacitance on its neighbours.
SPACES = (1.6, 1.3, 1.0, 0.8)
LEVELS = len(SPACES)

# Shields beside the runs from the upper levels stand further out until they reach the comparator
RUN_SHIELD_X = 3.8

# A met3 area of 3 um or more needs this space to other met3
WIDE_SPACE = 0.4

# Comparators sit one n-well space apart
COMPARATOR_PITCH = 16.55

# Jog, roof and comparator edge below a roof, as the column draws them
JOG_BELOW_ROOF = round(WIDE + R("m3.2"), 4)
EDGE_BELOW_JOG = round(WIDE / 2 + R("m3.2"), 4)

# Data bus lines under the write drivers, met1, and the band of address lines over the plate
BUS_FIRST = 0.45
BAND_FIRST = 0.25
BUS_PITCH = 0.4
BUS_WIDTH = R("m1.1")

# Port logic, left of the array in port A's frame: the decoder's gap to the tile, the latches' right
# edge and the strip of verticals beyond it, the latches' height over the write drivers, and the
# logic row with the met1 tracks under it
DECODER_GAP = 1.5
LATCH_RIGHT = -3.6
STRIP = {"clk": -3.2, "we_q": -2.8, "addr_q_0": -2.4, "addr_q_1": -2.0, "addr_q_2": -1.6, "vdd": -1.1}
VDD_WIDTH = 0.3
LATCH_ABOVE_DRIVER = 2.3
TRACK_Y = {"clk": -6.7, "we_q": -7.1, "wen": -7.5}
FEED_Y = {"addr_q_0": -2.0, "addr_q_1": -2.4, "addr_q_2": -2.8}
LOGIC_Y = -5.8
WEN_X = -0.6
PLATE_TIE_X = -0.5

# Met3 pad of a via stack to met4, square, of at least the least met3 area
STACK_PAD = 0.5

# Output buffers sit this far below their comparator, an n-well space
BUFFER_GAP = 1.4
# The sense line crosses each comparator at this height of its own, past the input risers'
# far ends and short of the output risers
SENSE_Y = 21.8
# The vdd trunk on met4 runs down the block's side
TRUNK_X = -62.5

WORDLINE = bitcell.MCON_ACROSS


@dataclass
class Parts:
    """The cells of the block, each drawn once."""

    tile: db.Cell
    frame: bitcell.TileFrame
    precharge: db.Cell
    write_driver: db.Cell
    comparator: db.Cell
    sense: comparator.ComparatorLayout
    buffer: db.Cell
    latches: db.Cell
    decoder: db.Cell
    write_enable: db.Cell
    delay_chain: db.Cell


def copy_cell(layout: db.Layout, name: str, source: db.Cell) -> db.Cell:
    copy = layout.create_cell(name)
    copy.copy_tree(source)
    return copy


def make_parts(layout: db.Layout, name: str, params: RegisterFile) -> Parts:
    tile_params = BitcellTile(BITCELL, rows=params.rows, columns=params.columns)
    _, tile = bitcell.build(f"{name}_tile", tile_params, layout, exits=True)
    frame = bitcell.TileFrame(bitcell.plan(BITCELL), params.rows, params.columns)
    precharge = periphery_column.precharge(layout, f"{name}_column_precharge", params.precharge)
    write_driver = periphery_column.write_driver(layout, f"{name}_column_write_driver", params.write_driver)
    buffer = periphery_column.output_buffer(layout, f"{name}_column_buffer", column.CELLS["regfile_output_buffer"])

    # Copy the comparator and the port logic in from their own layouts
    sense = comparator.ComparatorLayout()
    copied = copy_cell(layout, f"{name}_comparator", sense.build())
    logic_cells = {}
    for part, cell in (("latches", "regfile_input_latches"), ("decoder", "regfile_decoder"),
                       ("write_enable", "regfile_write_enable"), ("delay_chain", "regfile_delay_chain")):
        _, source = periphery_logic.build(cell, logic.CELLS[cell])
        logic_cells[part] = copy_cell(layout, f"{name}_port_{part}", source)
    return Parts(tile, frame, precharge, write_driver, copied, sense, buffer, **logic_cells)


def pitch(level: int) -> float:
    return round(THIN + SPACES[level], 4)


@dataclass(frozen=True)
class Heights:
    """Heights in a port's frame, where the array's near edge is y = 0 and the port lies below it."""

    precharge: float
    write_driver: float
    comparator_bottom: float

    @property
    def turn_high(self) -> float:
        return round(self.write_driver - 0.25, 4)

    @property
    def turn_low(self) -> float:
        return round(self.turn_high - 2 * INNER, 4)

    def bus(self, index: int) -> float:
        return round(self.write_driver - BUS_FIRST - BUS_PITCH * index, 4)

    @property
    def plate_bottom(self) -> float:
        return round(self.bus(7) - BUS_PITCH, 4)

    @property
    def via_row(self) -> float:
        return round(self.plate_bottom - WIDE_SPACE - VIA2_M3 / 2, 4)

    @property
    def shield_top(self) -> float:
        return round(self.via_row - VIA2_M3 / 2 - R("m3.2"), 4)

    def level(self, index: int) -> float:
        """The upper line of a level of horizontal runs, the first far enough under the via row that the
        via pads leave no notch over it."""
        if index == 0:
            return round(min(self.plate_bottom - SPACES[0] - THIN / 2,
                             self.via_row - VIA2_M3 / 2 - R("m3.2") - THIN / 2), 4)
        return round(self.roof(index - 1) - pitch(index), 4)

    def roof(self, index: int) -> float:
        return round(self.level(index) - 2 * pitch(index), 4)

    def jog(self, index: int) -> float:
        return round(self.roof(index) - JOG_BELOW_ROOF, 4)

    @property
    def comparator_roof(self) -> float:
        return self.roof(LEVELS - 1)

    @property
    def comparator_edge(self) -> float:
        return round(self.jog(LEVELS - 1) - EDGE_BELOW_JOG, 4)

    @property
    def comparator(self) -> float:
        """The comparator's origin, which it is placed upside down about."""
        return round(self.comparator_edge + self.comparator_bottom, 4)

    def down(self, y: float) -> float:
        """A height in the comparator's own coordinates, in the frame."""
        return round(self.comparator - y, 4)

    @property
    def latches(self) -> float:
        return round(self.write_driver + LATCH_ABOVE_DRIVER, 4)

    def band(self, index: int) -> float:
        """A met1 track between the latches and the plate."""
        return round(self.write_driver + BAND_FIRST + BUS_PITCH * index, 4)


def heights(parts: Parts) -> Heights:
    precharge = round(-bitcell.EDGE - parts.precharge.dbbox().height(), 4)
    write_driver = round(precharge - parts.write_driver.dbbox().height(), 4)
    return Heights(precharge, write_driver, round(parts.sense.top.cell.dbbox().bottom, 4))


@dataclass(frozen=True)
class Route:
    """One bitline pair's route in its port's frame.

    The column sits at x, mirrored when mirror is -1, and its pair runs out at level towards the
    comparator at comparator_x, on the side given by direction.
    """

    column: int
    x: float
    mirror: int
    level: int
    direction: int
    comparator_x: float
    names: tuple[str, str]

    def side_of(self, net: str) -> int:
        """The side of the lanes' axis that a line takes: bl on the column's outer side."""
        return -self.mirror if net == self.names[0] else self.mirror

    def upper(self, side: int) -> bool:
        return side == self.direction


def routes(port: str, frame: bitcell.TileFrame) -> list[Route]:
    """Every pair of a port, by frame column. Port B's frame is turned half a turn, so its column j is
    the array's column 7 - j and its cells are mirrored where port A's are not."""
    found = []
    count = frame.columns
    middle = round(frame.array_width / 2, 4)
    for index in range(count):
        net = index if port == "a" else count - 1 - index
        mirror = -1 if (index % 2 == 1) == (port == "a") else 1
        left = index < count // 2
        level = index if left else count - 1 - index
        comparator_x = round(middle + (index - (count - 1) / 2) * COMPARATOR_PITCH, 4)
        found.append(Route(index, frame.column_x(index), mirror, level, -1 if left else 1, comparator_x,
                           (f"bl{port}_{net}", f"bl{port}_b_{net}")))
    return found


def route_boxes(route: Route, at: Heights, attach: float) -> dict[str, list[tuple[str, tuple]]]:
    """Each line's boxes by net, as (layer, (left, bottom, right, top)), from the write driver's edge to
    its comparator input riser."""
    drawn = {}
    x, m, X = route.x, route.mirror, route.comparator_x
    half = LINE_WIDTH / 2
    for net in route.names:
        side = route.side_of(net)
        boxes = []

        # Move the pair on met2 to the column's centre, the leading line turning first
        start = round(x + (BITLINE_X if net == route.names[0] else BITLINE_B_X) * m, 4)
        middle = round(x + INNER * side, 4)
        turn = at.turn_high if net == route.names[1] else at.turn_low
        boxes.append(("met2", (start - half, turn - half, start + half, at.write_driver)))
        boxes.append(("met2", (min(start, middle) - half, turn - half, max(start, middle) + half, turn + half)))
        boxes.append(("met2", (middle - half, at.via_row, middle + half, turn + half)))

        # Rise to met3 at the lane
        lane = round(x + LANE * side, 4)
        boxes.append(("met2", (lane - VIA2_PAD[0] / 2, at.via_row - VIA2_PAD[1] / 2,
                               lane + VIA2_PAD[0] / 2, at.via_row + VIA2_PAD[1] / 2)))
        boxes.append(("via2", (lane - VIA2 / 2, at.via_row - VIA2 / 2, lane + VIA2 / 2, at.via_row + VIA2 / 2)))
        boxes.append(("met3", (lane - VIA2_M3 / 2, at.via_row - VIA2_M3 / 2,
                               lane + VIA2_M3 / 2, at.via_row + VIA2_M3 / 2)))

        # Run down the lane, out along the level and down beside the comparator
        level = at.level(route.level) if route.upper(side) else round(at.level(route.level) - pitch(route.level), 4)
        jog = at.jog(route.level)
        end = round(X + LANE * side, 4)
        t = THIN / 2
        boxes.append(("met3", (lane - t, level - t, lane + t, at.via_row)))
        boxes.append(("met3", (min(lane, end) - t, level - t, max(lane, end) + t, level + t)))
        boxes.append(("met3", (end - t, jog - WIDE / 2, end + t, level + t)))

        # Jog out to the comparator's input column and run down to the riser
        inner = round(end - side * t, 4)
        outer = round(X + side * (INPUT_X + WIDE / 2), 4)
        boxes.append(("met3", (min(inner, outer), jog - WIDE / 2, max(inner, outer), jog + WIDE / 2)))
        input_x = round(X + side * INPUT_X, 4)
        boxes.append(("met3", (input_x - WIDE / 2, attach, input_x + WIDE / 2, jog + WIDE / 2)))
        drawn[net] = boxes
    return drawn


def route_lengths(route: Route, at: Heights, attach: float) -> dict[str, dict[str, float]]:
    """Each line's centre-line length on met2 and on met3, um, from the write driver's edge to the attachment."""
    found = {}
    x, m, X = route.x, route.mirror, route.comparator_x
    for net in route.names:
        side = route.side_of(net)
        start = x + (BITLINE_X if net == route.names[0] else BITLINE_B_X) * m
        middle = x + INNER * side
        lane, end, input_x = x + LANE * side, X + LANE * side, X + INPUT_X * side
        level = at.level(route.level) if route.upper(side) else at.level(route.level) - pitch(route.level)
        jog = at.jog(route.level)
        met2 = (at.write_driver - at.via_row) + abs(start - middle) + abs(lane - middle)
        met3 = (at.via_row - level) + abs(lane - end) + (level - jog) + abs(input_x - end) + (jog - attach)
        found[net] = {"met2": round(met2, 4), "met3": round(met3, 4)}
    return found


def attachment(parts: Parts, at: Heights) -> float:
    """Where the runs end on the comparator's input risers, at the later of the two risers' starts."""
    return at.down(max(riser(parts.sense, net, side).bottom for net, side in (("inp", -1), ("inn", 1))))


def draw_route(pen: Pen, route: Route, at: Heights, attach: float) -> None:
    """Both lines of a pair, and their labels on the comparator's input risers."""
    for net, boxes in route_boxes(route, at, attach).items():
        for layer, box in boxes:
            pen.box(layer, *box)
        input_x = round(route.comparator_x + route.side_of(net) * INPUT_X, 4)
        pen.pin("met3", net, input_x, round(attach + WIDE / 2, 4), WIDE, WIDE)


def shield_boxes(route: Route, at: Heights, shield_end: float) -> list[tuple]:
    """The vss met3 beside a pair: the lane edges, the runs' upper and lower neighbours, the roof over
    the jogs, and the shields beside the runs down to the comparator's clk risers."""
    x, X, d = route.x, route.comparator_x, route.direction
    t = THIN / 2
    edge = HALF
    level = at.level(route.level)
    roof = at.roof(route.level)
    boxes = []
    for side, height in ((d, round(level + pitch(route.level), 4)), (-d, roof)):
        lane = round(x + side * edge, 4)
        end = round(X + side * edge, 4)
        if at.shield_top > height + t:
            boxes.append((lane - t, height - t, lane + t, at.shield_top))
        boxes.append((min(lane, end) - t, height - t, max(lane, end) + t, height + t))
        if side == d:
            boxes.append((end - t, roof, end + t, height + t))

        # Roof over the jog, and the shield beside the run, stepping in at the comparator's roof
        stand = RUN_SHIELD_X if roof > at.comparator_roof + 1e-6 else SHIELD_X
        inner = round(X + side * (edge - t), 4)
        outer = round(X + side * (stand + WIDE / 2), 4)
        boxes.append((min(inner, outer), roof - WIDE / 2, max(inner, outer), roof + WIDE / 2))
        shield_x = round(X + side * stand, 4)
        boxes.append((shield_x - WIDE / 2, at.comparator_roof, shield_x + WIDE / 2, roof))
        shield_x = round(X + side * SHIELD_X, 4)
        boxes.append((shield_x - WIDE / 2, shield_end, shield_x + WIDE / 2, at.comparator_roof))
    return boxes


def draw_column_cells(pen: Pen, parts: Parts, at: Heights, route: Route) -> None:
    """The precharge and write driver of a frame column, and the joins across the tile's edge."""
    orientation = db.DTrans.R0 if route.mirror > 0 else db.DTrans.M90
    pen.place(parts.precharge, db.DTrans(orientation, db.DVector(route.x, at.precharge)))
    pen.place(parts.write_driver, db.DTrans(orientation, db.DVector(route.x, at.write_driver)))
    tile_bottom = -bitcell.EDGE
    half = LINE_WIDTH / 2
    for offset in (BITLINE_X, BITLINE_B_X):
        line = round(route.x + offset * route.mirror, 4)
        pen.box("met2", line - half, tile_bottom, line + half, 0.0)
    strap = round(tile_bottom + 0.07, 4)
    pen.box("met2", route.x + VSS_X - half, tile_bottom, route.x + VSS_X + half, strap)


def via1(pen: Pen, x: float, y: float, across: bool = False) -> None:
    """A via with met1 and met2 pads, the met1 pad long in x when across, the met2 pad long in y."""
    pen.centered("via", x, y, R("via.1a"), R("via.1a"))
    pen.centered("met1", x, y, *((VIA1_ALONG, VIA1_ACROSS) if across else (VIA1_ACROSS, VIA1_ALONG)))
    pen.centered("met2", x, y, VIA1_ACROSS, VIA1_ALONG)


def stack(pen: Pen, x: float, y: float, top: str = "met3") -> None:
    """Vias from met1 up to met3, or to met4 on a met3 pad of the least area."""
    via1(pen, x, y)
    via2(pen, x, y)
    pen.centered("met3", x, y, VIA2_M3, VIA2_M3)
    if top == "met4":
        pen.centered("met3", x, y, STACK_PAD, STACK_PAD)
        via3(pen, x, y)


def hline(pen: Pen, layer: str, y: float, x0: float, x1: float, width: float) -> None:
    pen.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(pen: Pen, layer: str, x: float, y0: float, y1: float, width: float) -> None:
    pen.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def draw_port(pen: Pen, parts: Parts, port: str) -> None:
    """A port's column cells, fan-out, comparators, buffers and logic, drawn in its own frame."""
    at = heights(parts)
    frame = parts.frame
    sense = parts.sense
    pairs = routes(port, frame)
    attach = attachment(parts, at)
    shield_end = at.down(riser(sense, "clk").bottom - R("m3.2"))
    clock = "clka" if port == "a" else "clkb_port"

    # Place each column's precharge and write driver, and route its pair to its comparator
    for route in pairs:
        draw_column_cells(pen, parts, at, route)
        draw_route(pen, route, at, attach)
        for box in shield_boxes(route, at, shield_end):
            pen.box("met3", *box)

    # Place the comparators upside down, mirrored where the pair's bl is on the right
    vss_x = sense.riser_x["vss"]
    vss_bottom = min(s.bottom for s in sense.wiring.risers if s.net == "vss")
    for route in pairs:
        X = route.comparator_x
        orientation = db.DTrans.M0 if route.mirror > 0 else db.DTrans.R180
        pen.place(parts.comparator, db.DTrans(orientation, db.DVector(X, at.comparator)))

        # Draw the roof over its near edge, dropped onto its vss risers
        y = at.comparator_roof
        for side in (-1, 1):
            inner = round(X + side * (SHIELD_X - WIDE / 2), 4)
            outer = round(X + side * (vss_x + WIDE / 2), 4)
            pen.box("met3", min(inner, outer), y - WIDE / 2, max(inner, outer), y + WIDE / 2)
            vline(pen, "met3", round(X + side * vss_x, 4), at.down(vss_bottom + WIDE), y, WIDE)

    draw_plate(pen, parts, at, pairs)
    draw_buffers(pen, parts, at, pairs, port)
    draw_sense(pen, parts, at, pairs, port)
    draw_logic(pen, parts, at, pairs, port, clock)


def draw_plate(pen: Pen, parts: Parts, at: Heights, pairs: list[Route]) -> None:
    """The vss met3 over the data bus and under the latches, whose lower edge shields the top level."""
    left = round(pairs[0].comparator_x - HALF - THIN / 2, 4)
    bottom = at.plate_bottom
    width = parts.frame.array_width
    latch_left = round(LATCH_RIGHT - parts.latches.dbbox().width(), 4)
    pen.box("met3", LATCH_RIGHT, bottom, width, round(at.write_driver - 0.1, 4))
    pen.box("met3", min(left, latch_left), bottom, LATCH_RIGHT, round(at.latches + 0.25, 4))

    # Tie the write drivers' p-tap rail down to it
    rail = round(at.write_driver + periphery_column.IMPLANT_EDGE + R("psd.5a") + periphery_column.TAP_HEIGHT / 2, 4)
    hline(pen, "met1", rail, round(PLATE_TIE_X - 0.25, 4), 0.0, periphery_column.TAP_HEIGHT)
    pen.box("met3", PLATE_TIE_X - 0.25, at.write_driver - 0.1, PLATE_TIE_X + 0.25, rail + 0.3)
    via1(pen, PLATE_TIE_X, rail)
    via2(pen, PLATE_TIE_X, rail)


def buffer_rails(parts: Parts, at: Heights) -> tuple[float, float, float]:
    """The buffers' lower edge and their vss and vdd rails."""
    found = labels_of(parts.buffer.layout(), parts.buffer)
    far = parts.sense.top.cell.dbbox().top
    bottom = round(at.down(far) - BUFFER_GAP - parts.buffer.dbbox().height(), 4)
    return bottom, round(bottom + found["vss"][2], 4), round(bottom + found["vdd"][2], 4)


def draw_buffers(pen: Pen, parts: Parts, at: Heights, pairs: list[Route], port: str) -> None:
    """An output buffer under each comparator's q, on shared rails tied to the comparators' supplies."""
    found = labels_of(parts.buffer.layout(), parts.buffer)
    _, q_x, q_y = labels_of(parts.comparator.layout(), parts.comparator)["q"]
    sense = parts.sense
    bottom, vss_rail, vdd_rail = buffer_rails(parts, at)
    _, pin_x, pin_y = found["q"]
    supply = {net: next(s for s in sense.wiring.risers if s.net == net and s.top == max(
        r.top for r in sense.wiring.risers if r.net == net)) for net in ("vdd", "vss")}
    lefts, rights = [], []
    for route in pairs:
        X, m = route.comparator_x, route.mirror
        riser_x = round(X + q_x * m, 4)
        origin = round(riser_x + 0.35, 4)
        pen.place(parts.buffer, db.DTrans(db.DVector(origin, bottom)))
        lefts.append(origin)
        rights.append(round(origin + parts.buffer.dbbox().width(), 4))

        # Bring q down on met3 and in along the pin's line on met1
        y = round(bottom + pin_y, 4)
        vline(pen, "met3", riser_x, y, at.down(q_y), WIDE)
        stack(pen, riser_x, y)
        hline(pen, "met1", y, riser_x, round(origin + pin_x, 4), periphery_logic.WIRE)

        # Drop the comparator's far supply risers onto the rails
        for net, rail in (("vdd", vdd_rail), ("vss", vss_rail)):
            segment = supply[net]
            x = round(X + m * (segment.left + segment.right) / 2, 4)
            vline(pen, "met3", x, rail, at.down(segment.top - WIDE), WIDE)
            stack(pen, x, rail)
            lefts.append(round(x - VIA1_ALONG / 2, 4))
            rights.append(round(x + VIA1_ALONG / 2, 4))
        index = route.column if port == "a" else len(pairs) - 1 - route.column
        _, dout_x, dout_y = found["dout"]
        pen.pin("met2", f"dout{port}_{index}", round(origin + dout_x, 4), round(bottom + dout_y, 4), LINE_WIDTH, 0.3)

    # Run both rails along the row and out to the vdd trunk
    left = min(TRUNK_X - 0.5, min(lefts))
    right = max(rights)
    for rail in (vss_rail, vdd_rail):
        hline(pen, "met1", rail, left if rail == vdd_rail else min(lefts), right, periphery_column.TAP_HEIGHT)
    stack(pen, TRUNK_X, vdd_rail, top="met4")


def draw_sense(pen: Pen, parts: Parts, at: Heights, pairs: list[Route], port: str) -> None:
    """The sense line on met4 from the delay chain and across every comparator's clk risers.

    It comes down outside the first comparator, where it passes over no bitline, because beside an
    input run it would couple its edge into one input of the pair only.
    """
    y = at.down(SENSE_Y)
    outside = round(pairs[0].comparator_x - COMPARATOR_PITCH / 2, 4)
    end = round(pairs[-1].comparator_x + SHIELD_X, 4)
    width = VIA3_PAD
    hline(pen, "met4", y, outside - width / 2, end + width / 2, width)
    for route in pairs:
        for side in (-1, 1):
            via3(pen, round(route.comparator_x + side * SHIELD_X, 4), y)
    chain_x, chain_y = sense_pin(parts)
    vline(pen, "met4", outside, y - width / 2, chain_y + width / 2, width)
    hline(pen, "met4", chain_y, outside - width / 2, chain_x + width / 2, width)
    stack(pen, chain_x, chain_y, top="met4")
    pen.pin("met4", f"sense{port}", outside, round(y + 1.0, 4), width, width)


def sense_pin(parts: Parts) -> tuple[float, float]:
    """The delay chain's sense output in the frame; the chain is mirrored with its clk towards the strip."""
    _, x, y = labels_of(parts.delay_chain.layout(), parts.delay_chain)["sense"]
    right = round(write_enable_left(parts), 4)
    return round(right - x, 4), round(LOGIC_Y + y, 4)


def write_enable_left(parts: Parts) -> float:
    return round(decoder_left(parts) - 0.13 - parts.write_enable.dbbox().width(), 4)


def decoder_left(parts: Parts) -> float:
    return round(-bitcell.TAP_COLUMN - DECODER_GAP - parts.decoder.dbbox().width(), 4)


def draw_logic(pen: Pen, parts: Parts, at: Heights, pairs: list[Route], port: str, clock: str) -> None:
    """The input latches, write enable and delay chain left of the array, and their wiring."""
    layout = parts.latches.layout()
    latch_labels = labels_of(layout, parts.latches)
    latch_left = round(LATCH_RIGHT - parts.latches.dbbox().width(), 4)
    latch_y = at.latches
    pen.place(parts.latches, db.DTrans(db.DVector(latch_left, latch_y)))
    wide = periphery_logic.WIRE

    def latch_pin(name: str) -> tuple[float, float]:
        _, x, y = latch_labels[name]
        return round(latch_left + x, 4), round(latch_y + y, 4)

    # Label the port's inputs on the latches' d pins
    names = {f"addr_{bit}": f"addr{port}_{bit}" for bit in range(3)}
    names["we"] = f"we{port}"
    names.update({f"din_{bit}": f"din{port}_{bit}" for bit in range(8)})
    for name, net in names.items():
        pen.pin("met1", net, *latch_pin(name), wide, wide)

    # Drop each din_q onto its bus line, which runs under the write drivers to its column's din_q
    write_labels = labels_of(parts.write_driver.layout(), parts.write_driver)
    _, din_x, _ = write_labels["din_q"]
    for route in pairs:
        net = route.column if port == "a" else len(pairs) - 1 - route.column
        x, y = latch_pin(f"din_q_{net}")
        bus = at.bus(route.column)
        via1(pen, x, y, across=True)
        vline(pen, "met2", x, bus, y, LINE_WIDTH)
        via1(pen, x, bus, across=True)
        target = round(route.x + din_x * route.mirror, 4)
        hline(pen, "met1", bus, x, target, BUS_WIDTH)
        via1(pen, target, bus, across=True)
        vline(pen, "met2", target, bus, at.write_driver, LINE_WIDTH)

    # Take the address and write enable out along the band under the latches and up the strip
    for index, name in enumerate(("we_q", "addr_q_0", "addr_q_1", "addr_q_2")):
        x, y = latch_pin(name)
        band = at.band(index)
        via1(pen, x, y, across=True)
        vline(pen, "met2", x, band, y, LINE_WIDTH)
        via1(pen, x, band, across=True)
        hline(pen, "met1", band, x, STRIP[name], BUS_WIDTH)
        via1(pen, STRIP[name], band, across=True)

    # Tie the latches' vss rail down to the plate between the pins
    _, _, vss_y = latch_labels["vss"]
    latches = logic.CELLS["regfile_input_latches"]
    pitch_x = periphery_logic.latch_width(latches.latch)
    for index in range(len(latches.inputs)):
        stack(pen, round(latch_left + pitch_x * (index + 0.5), 4), round(latch_y + vss_y, 4))

    # Place decoder A beside the tile on its row pitch, and the write enable and delay chain under it.
    # Decoder B is placed mirrored rather than turned, so that its rows keep their heights.
    left = decoder_left(parts)
    if port == "a":
        pen.place(parts.decoder, db.DTrans(db.DVector(left, 0.0)))
    enable_left = write_enable_left(parts)
    pen.place(parts.write_enable, db.DTrans(db.DVector(enable_left, LOGIC_Y)))
    pen.place(parts.delay_chain, db.DTrans(db.DTrans.M90, db.DVector(enable_left, LOGIC_Y)))
    plan = periphery_logic.decoder_plan(logic.CELLS["regfile_decoder"])
    enable = labels_of(layout, parts.write_enable)
    chain = labels_of(layout, parts.delay_chain)

    def enable_pin(name: str) -> tuple[float, float]:
        _, x, y = enable[name]
        return round(enable_left + x, 4), round(LOGIC_Y + y, 4)

    # Feed the decoder's address tracks from below
    for bit in range(3):
        name = f"addr_q_{bit}"
        track = round(left + plan.tracks[f"a{bit}"], 4)
        feed = FEED_Y[name]
        vline(pen, "met2", STRIP[name], at.band(bit + 1), feed, LINE_WIDTH)
        via1(pen, STRIP[name], feed, across=True)
        hline(pen, "met1", feed, STRIP[name], track, BUS_WIDTH)
        via1(pen, track, feed, across=True)
        vline(pen, "met2", track, feed, 0.0, periphery_logic.TRACK_WIDTH)

    # Take we_q to the write enable
    x, y = enable_pin("we_q")
    vline(pen, "met2", STRIP["we_q"], at.band(0), TRACK_Y["we_q"], LINE_WIDTH)
    via1(pen, STRIP["we_q"], TRACK_Y["we_q"], across=True)
    hline(pen, "met1", TRACK_Y["we_q"], STRIP["we_q"], x, BUS_WIDTH)
    via1(pen, x, TRACK_Y["we_q"], across=True)
    vline(pen, "met2", x, TRACK_Y["we_q"], y, LINE_WIDTH)
    via1(pen, x, y, across=True)

    # Run the port clock from the latches' clk line up the strip to the precharge rail, and along the
    # clk track to the decoder, write enable and delay chain
    _, _, clk_y = latch_labels["clk"]
    clk_line = round(latch_y + clk_y, 4)
    strip_x = STRIP["clk"]
    hline(pen, "met2", clk_line, LATCH_RIGHT - 0.2, strip_x, periphery_logic.VIA_SHORT)
    precharge = labels_of(parts.precharge.layout(), parts.precharge)
    _, _, rail_y = precharge["clk"]
    clk_rail = round(at.precharge + rail_y, 4)
    vline(pen, "met2", strip_x, clk_line, clk_rail, LINE_WIDTH)
    hline(pen, "met1", clk_rail, strip_x, 0.0, 2 * periphery_column.LANDING_FAR)
    via1(pen, strip_x, clk_rail, across=True)
    track_y = TRACK_Y["clk"]
    via1(pen, strip_x, track_y, across=True)
    chain_clk = round(enable_left - chain["clk"][1], 4)
    hline(pen, "met1", track_y, strip_x, chain_clk, BUS_WIDTH)
    decoder_clk = round(left + plan.tracks["clk"], 4)
    via1(pen, decoder_clk, track_y, across=True)
    vline(pen, "met2", decoder_clk, track_y, 0.0, periphery_logic.TRACK_WIDTH)
    for x, y in (enable_pin("clk"), (chain_clk, round(LOGIC_Y + chain["clk"][2], 4))):
        via1(pen, x, track_y, across=True)
        vline(pen, "met2", x, track_y, y, LINE_WIDTH)
        via1(pen, x, y, across=True)
    pen.pin("met2", clock, strip_x, round(clk_rail - 0.5, 4), LINE_WIDTH, 0.3)

    # Take wen from the write enable to the write drivers' wen rail
    x, y = enable_pin("wen")
    write_labels = labels_of(parts.write_driver.layout(), parts.write_driver)
    wen_rail = round(at.write_driver + write_labels["wen"][2], 4)
    wen_y = TRACK_Y["wen"]
    via1(pen, x, y, across=True)
    vline(pen, "met2", x, wen_y, y, LINE_WIDTH)
    via1(pen, x, wen_y, across=True)
    hline(pen, "met1", wen_y, x, WEN_X + BUS_WIDTH / 2, BUS_WIDTH)
    vline(pen, "met1", WEN_X, wen_rail, wen_y, BUS_WIDTH)
    hline(pen, "met1", wen_rail, WEN_X - BUS_WIDTH / 2, 0.0, VIA1_ACROSS)

    # Tie the supplies: vdd up the strip to the tile's first vdd line, vss through the decoder's strap
    vdd_x = STRIP["vdd"]
    frame = parts.frame
    n_taps = [round(at.precharge + precharge["vdd"][2], 4), round(at.write_driver + write_labels["vdd"][2], 4)]
    latch_vdd = round(latch_y + latch_labels["vdd"][2], 4)
    logic_vdd = round(LOGIC_Y + enable["vdd"][2], 4)
    logic_vss = round(LOGIC_Y + enable["vss"][2], 4)
    vline(pen, "met2", vdd_x, min(n_taps), frame.vdd_lines[0], VDD_WIDTH)
    tap = periphery_column.TAP_HEIGHT
    for y in n_taps:
        hline(pen, "met1", y, vdd_x - VIA1_ACROSS / 2, 0.0, tap)
        via1(pen, vdd_x, y)
    via1(pen, vdd_x, frame.vdd_lines[0])
    hline(pen, "met1", latch_vdd, LATCH_RIGHT - 0.2, vdd_x, tap)
    via1(pen, vdd_x, latch_vdd)
    chain_left = round(enable_left - parts.delay_chain.dbbox().width(), 4)
    hline(pen, "met1", logic_vdd, chain_left, vdd_x, periphery_logic.RAIL)
    strap = round(left + plan.vss_strap, 4)
    hline(pen, "met1", logic_vss, chain_left, strap + VIA1_ACROSS / 2, periphery_logic.RAIL)
    via1(pen, strap, logic_vss)
    vline(pen, "met2", strap, logic_vss, 0.0, periphery_logic.STRAP_WIDTH)
    low = round(-bitcell.EDGE + 0.07, 4)
    high = round(low + bitcell.STRAP, 4)
    pen.box("met1", strap - VIA1_ACROSS / 2, low, bitcell.VDD_RAIL[1], high)
    if port == "a":
        pen.pin("met2", "vdd", vdd_x, round(frame.vdd_lines[0] - 1.0, 4), VDD_WIDTH, 0.3)

    # Join the latches' vdd to the vdd trunk on met4, which feeds the buffer row
    stack(pen, TRUNK_X, latch_vdd, top="met4")
    vline(pen, "met4", TRUNK_X, latch_vdd, buffer_rails(parts, at)[2], VIA3_PAD)


def draw_wordlines(top: Canvas, parts: Parts, params: RegisterFile) -> None:
    """wla from decoder A on the left, and wlb from decoder B on the right, jogged from its wla height."""
    frame = parts.frame
    width = frame.array_width
    decoder_right = round(-bitcell.TAP_COLUMN - DECODER_GAP, 4)
    tile_left = -bitcell.TAP_COLUMN
    tile_right = round(width + bitcell.TAP_COLUMN, 4)
    b_left = round(width + bitcell.TAP_COLUMN + DECODER_GAP, 4)
    jog_x = round((tile_right + b_left) / 2, 4)
    half = WORDLINE / 2
    for row in range(params.rows):
        wla, wlb = (frame.row_y(row, y) for y in frame.plan.wordline_y)
        top.box("met1", decoder_right - half, wla - half, tile_left, wla + half)
        top.box("met1", tile_right, wlb - half, jog_x + half, wlb + half)
        top.box("met1", jog_x - half, min(wla, wlb) - half, jog_x + half, max(wla, wlb) + half)
        top.box("met1", jog_x - half, wla - half, b_left + half, wla + half)

    # Bridge each decoder's n-tap rails to the tile's vdd lines
    reach = bitcell.VDD_RAIL[1]
    for y in frame.vdd_lines:
        top.box("met1", decoder_right - half, y - periphery_logic.RAIL_HALF, reach, y + periphery_logic.RAIL_HALF)
        top.box("met1", width - reach, y - periphery_logic.RAIL_HALF, b_left + half, y + periphery_logic.RAIL_HALF)


def build(name: str, params: RegisterFile, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The 8x8 array with both ports, the array's lower left corner at the origin."""
    if not isinstance(params, RegisterFile):
        raise ValueError(f"params: {params!r} is not a RegisterFile")
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    parts = make_parts(layout, name, params)
    top = Canvas(layout, name)
    frame = parts.frame
    top.place(parts.tile, 0.0, 0.0)

    # Draw port A in the frame of the top cell and port B turned half a turn about the array's centre
    turn = db.DTrans(db.DTrans.R180, db.DVector(frame.array_width, frame.array_height))
    for trans, port in ((db.DTrans(), "a"), (turn, "b")):
        draw_port(Pen(top, trans), parts, port)

    # Place decoder B mirrored, so its rows keep their heights, and draw both decoders' wordlines
    b_left = round(frame.array_width + bitcell.TAP_COLUMN + DECODER_GAP, 4)
    decoder_width = round(parts.decoder.dbbox().width(), 4)
    Pen(top, db.DTrans()).place(parts.decoder, db.DTrans(db.DTrans.M90, db.DVector(b_left + decoder_width, 0.0)))
    draw_wordlines(top, parts, params)

    top.centered("met3_pin", -1.0, heights(parts).plate_bottom + 0.5, 0.3, 0.3)
    top.label("met3_label", "vss", -1.0, heights(parts).plate_bottom + 0.5)
    return layout, top.cell
