"""Dual-port bitcell and tile layouts"""

import math
from dataclasses import dataclass

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas, cut_positions, nm
from vinprim.primitives.params import Bitcell, BitcellTile

R = tech.rule

CONTACT = R("licon.1")
HALF = CONTACT / 2

# A contact's centre to the near edge of a gate
TO_GATE = round(HALF + R("licon.11"), 4)

# Met1 around an mcon, across and along a wire
MCON_ACROSS = round(R("ct.1") + 2 * R("m1.4"), 4)
MCON_ALONG = round(R("ct.1") + 2 * R("m1.5"), 4)

# Met1 and met2 around a via, across a wire
VIA_ACROSS = round(R("via.1a") + 2 * R("via.4a"), 4)
VIA_ALONG = round(R("via.1a") + 2 * R("via.5a"), 4)

# Poly around a poly contact, across and along its gate
POLY_PAD_ACROSS = round(CONTACT + 2 * R("licon.8"), 4)
POLY_PAD_ALONG = round(CONTACT + 2 * R("licon.8a"), 4)

# Li pad of a wordline contact, wide enough for li.5 on both sides and for li.6
LI_PAD_ACROSS = 0.34

# Poly licon to psdm, which Magic adds to psd.5a as a spacing to p diffusion
LICON_9 = 0.11

# Bitline met2 width, and how far each bitline via sits from its contact
LINE = R("m2.1")
BAR = 0.17

# Tap columns, each side of the tile
TAP_COLUMN = 0.85
TAP_LEFT, TAP_RIGHT = -0.48, -0.14
VSS_RAIL = (-0.41, -0.15)
VDD_RAIL = (-0.81, -0.55)
STRAP = 0.26
EDGE = 0.4


def up(value: float) -> float:
    """Round a coordinate up to the manufacturing grid."""
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 4)


def licon_offsets(width: float) -> list[float]:
    """Centres of the contacts in a column across a strip of this width, from the strip's bottom edge."""
    margin = R("licon.5c")
    return cut_positions(margin, width - margin, CONTACT, R("licon.2"))


@dataclass(frozen=True)
class Plan:
    """Where every part of the bitcell lies, in um, the cell's centre line at x = 0.

    The cell spans y from 0, where the wordline contacts of a row mirrored
    below meet its own, to height, where vdd is shared with a row mirrored
    above.
    """

    params: Bitcell
    half_width: float
    height: float
    # Bitline contacts of the access strips, met2 line centres, wordline poly contacts
    bitline_x: float
    lines: tuple
    wordline_x: float
    wordline_y: tuple
    # Drain contacts of the pull-down and pull-up strips, cross-coupling contacts
    pull_down_x: float
    pull_up_x: float
    cross_x: float
    cross_y: tuple
    # Strip bottoms, in the order access qb, access q, pull-down, pull-up
    bottoms: tuple
    # Met1 at the access contacts, the qb jog, the vss via
    access_qb_m: float
    access_q_m: float
    jog_y: float
    q_run_y: float
    vss_via_y: float
    pull_up_m: float

    @property
    def width(self) -> float:
        return round(2 * self.half_width, 4)


def plan(params: Bitcell) -> Plan:
    p = params
    la, ld, lu = p.access_length, p.pull_down_length, p.pull_up_length
    wa, wd, wu = p.access_width, p.pull_down_width, p.pull_up_width

    # Place the access strips' bitline contacts. The bla_b via sits BAR inside its contact
    # and must clear the pad of the qb riser in the middle.
    riser_clear = round(MCON_ACROSS / 2 + R("m1.2") + VIA_ACROSS / 2 + BAR, 4)
    bitline_x = max(round(2 * TO_GATE + la, 4), riser_clear)
    lines = (-(bitline_x + BAR), -(bitline_x - BAR), 0.0, bitline_x - BAR, bitline_x + BAR)
    lines = tuple(round(x, 4) for x in lines)

    # Align the inverter gates' inner edges, which both strips share, at TO_GATE from the supply contact
    pull_down_x = round(2 * TO_GATE + ld, 4)
    pull_up_x = round(2 * TO_GATE + lu, 4)
    widest = max(ld, lu)
    pad_half = max(POLY_PAD_ACROSS, widest) / 2
    cross_x = max(up(TO_GATE + widest / 2), up((2 * pad_half + R("poly.2")) / 2))

    # Keep the wordline contacts' pads poly.2 apart
    access_pad_half = max(POLY_PAD_ACROSS, la) / 2
    wordline_x = max(up(TO_GATE + la / 2), up((2 * access_pad_half + R("poly.2")) / 2))

    # Take the half width from the outer bitline pads of two mirrored columns or from the strips
    diffusion_clear = HALF + R("licon.5c") + R("difftap.3") / 2
    half_width = max(lines[-1] + VIA_ACROSS / 2 + R("m2.2") / 2,
                     bitline_x + diffusion_clear, pull_down_x + diffusion_clear, pull_up_x + diffusion_clear)
    half_width = up(half_width)

    # Put wla nearer the boundary, its pad poly.2 from the mirrored row's
    y1 = up(POLY_PAD_ALONG / 2 + R("poly.2") / 2)
    y2 = up(y1 + MCON_ACROSS + R("m1.2"))

    # Stack the access strips above the wlb contact (licon.14) and the met1 tracks
    access_offsets = licon_offsets(wa)
    access_middle = tech.snap(access_offsets[len(access_offsets) // 2])
    qb_bottom = up(max(y2 + HALF + R("licon.14"),
                       y2 + MCON_ACROSS / 2 + R("m1.2") + MCON_ALONG / 2 - access_middle))
    q_bottom = up(qb_bottom + wa + R("difftap.3"))
    access_qb_m = round(qb_bottom + access_middle, 4)
    access_q_m = round(q_bottom + access_middle, 4)

    # Leave room for the q li run below the pull-down strip
    access_li_top = q_bottom + access_offsets[-1] + HALF + R("li.5")
    q_run_y = up(access_li_top + R("li.3") + R("li.1") / 2)
    down_offsets = licon_offsets(wd)
    down_li_bottom = down_offsets[0] - HALF - R("li.5")
    poly_clear = q_bottom + wa + 2 * R("poly.8") + R("poly.2")
    down_bottom = up(max(q_run_y + R("li.1") / 2 + R("li.3") - down_li_bottom, poly_clear))
    jog_y = up(access_q_m + VIA_ALONG / 2 + R("m1.2") + MCON_ACROSS / 2)

    # Stagger the cross-coupling contacts by one li pitch. Magic holds the upper one licon.9
    # plus psd.5a from the p diffusion.
    down_top = down_bottom + wd
    c1 = up(down_top + R("licon.14") + HALF)
    c2 = up(c1 + R("li.1") + R("li.3"))
    up_bottom = up(max(c2 + HALF + LICON_9 + R("psd.5a"), down_top + R("difftap.9") + R("difftap.8")))
    vss_via_y = round(down_bottom + tech.snap(down_offsets[-1]), 4)

    # Keep the vdd line clear of the pull-up links and the mirrored row's gates
    up_offsets = licon_offsets(wu)
    pull_up_m = round(up_bottom + tech.snap(up_offsets[0]), 4)
    height = up(max(pull_up_m + MCON_ALONG / 2 + R("m1.2") + MCON_ACROSS / 2,
                    up_bottom + wu + R("poly.8") + R("poly.2") / 2))

    return Plan(params=p, half_width=half_width, height=height, bitline_x=bitline_x, lines=lines,
                wordline_x=wordline_x, wordline_y=(y1, y2), pull_down_x=pull_down_x, pull_up_x=pull_up_x,
                cross_x=cross_x, cross_y=(c1, c2), bottoms=(qb_bottom, q_bottom, down_bottom, up_bottom),
                access_qb_m=access_qb_m, access_q_m=access_q_m, jog_y=jog_y, q_run_y=q_run_y,
                vss_via_y=vss_via_y, pull_up_m=pull_up_m)


# Drawing helpers

def contact_column(canvas: Canvas, x: float, bottom: float, width: float,
                   low: float | None = None, high: float | None = None) -> None:
    """Licons across a strip at x, with an li column over them, stretched to low and high if given."""
    offsets = licon_offsets(width)
    for offset in offsets:
        canvas.centered("licon", x, round(bottom + offset, 4), CONTACT, CONTACT)
    li_bottom = round(bottom + offsets[0] - HALF - R("li.5"), 4)
    li_top = round(bottom + offsets[-1] + HALF + R("li.5"), 4)
    if low is not None:
        li_bottom = min(li_bottom, low)
    if high is not None:
        li_top = max(li_top, high)
    canvas.box("li", x - HALF, li_bottom, x + HALF, li_top)


def mcon(canvas: Canvas, x: float, y: float, pad: bool = True) -> None:
    canvas.centered("mcon", x, y, R("ct.1"), R("ct.1"))
    if pad:
        canvas.centered("met1", x, y, MCON_ACROSS, MCON_ALONG)


def via(canvas: Canvas, x: float, y: float) -> None:
    """A via with its met1 and met2 pads, long in y."""
    canvas.centered("via", x, y, R("via.1a"), R("via.1a"))
    canvas.centered("met1", x, y, VIA_ACROSS, VIA_ALONG)
    canvas.centered("met2", x, y, VIA_ACROSS, VIA_ALONG)


def poly_contact(canvas: Canvas, x: float, y: float, li_pad: bool = True) -> None:
    """A licon on poly with its pad, long in y, and an li pad unless an li run covers it."""
    canvas.centered("poly", x, y, POLY_PAD_ACROSS, POLY_PAD_ALONG)
    canvas.centered("licon", x, y, CONTACT, CONTACT)
    if li_pad:
        canvas.centered("li", x, y, LI_PAD_ACROSS, R("li.1"))


def strip(canvas: Canvas, left: float, bottom: float, right: float, width: float) -> None:
    canvas.box("diff", left, bottom, right, round(bottom + width, 4))


# Bitcell

def bitcell_cell(layout: db.Layout, name: str, params: Bitcell) -> tuple[db.Cell, Plan]:
    """One bitcell, drawn to be mirrored in x about its sides and in y about its bottom and top."""
    g = plan(params)
    p = params
    c = Canvas(layout, name)
    hw, h = g.half_width, g.height
    la, ld, lu = p.access_length, p.pull_down_length, p.pull_up_length
    wa, wd, wu = p.access_width, p.pull_down_width, p.pull_up_width
    qb_bottom, q_bottom, down_bottom, up_bottom = g.bottoms
    down_top, up_top, q_top = round(down_bottom + wd, 4), round(up_bottom + wu, 4), round(q_bottom + wa, 4)
    x, xd, xu = g.bitline_x, g.pull_down_x, g.pull_up_x
    y1, y2 = g.wordline_y
    c1, c2 = g.cross_y
    end = HALF + R("licon.5c")

    # Draw the wells and implants to the cell's sides, so neighbours merge
    c.box("nwell", -hw, up_bottom - R("difftap.8"), hw, h)
    c.box("psdm", -hw, up_bottom - R("psd.5a"), hw, h)
    c.box("nsdm", -hw, qb_bottom - R("nsd.5a"), hw, down_top + R("nsd.5a"))

    # Draw the diffusion strips
    strip(c, -x - end, qb_bottom, x + end, wa)
    strip(c, -x - end, q_bottom, x + end, wa)
    strip(c, -xd - end, down_bottom, xd + end, wd)
    strip(c, -xu - end, up_bottom, xu + end, wu)

    # Run wla's gate on the left down to the lower track and wlb's on the right to the upper
    gate_top = round(q_top + R("poly.8"), 4)
    c.box("poly", -TO_GATE - la, y1, -TO_GATE, gate_top)
    c.box("poly", TO_GATE, y2, TO_GATE + la, gate_top)
    poly_contact(c, -g.wordline_x, y1)
    poly_contact(c, g.wordline_x, y2)
    c.box("poly", -g.wordline_x, y1 - POLY_PAD_ALONG / 2, -TO_GATE, y1 + POLY_PAD_ALONG / 2)
    c.box("poly", TO_GATE, y2 - POLY_PAD_ALONG / 2, g.wordline_x, y2 + POLY_PAD_ALONG / 2)
    mcon(c, -g.wordline_x, y1, pad=False)
    mcon(c, g.wordline_x, y2, pad=False)
    c.box("met1", -hw, y1 - MCON_ACROSS / 2, hw, y1 + MCON_ACROSS / 2)
    c.box("met1", -hw, y2 - MCON_ACROSS / 2, hw, y2 + MCON_ACROSS / 2)
    npc = R("licon.15") + HALF
    c.box("npc", -g.wordline_x - npc, 0, g.wordline_x + npc, y2 + npc)

    # Run each inverter gate from the pull-down strip through the pull-up strip, widening
    # between them only poly.4 clear of both
    widest = max(ld, lu)
    join_low = round(down_top + R("poly.4"), 4)
    join_high = round(up_bottom - R("poly.4"), 4)
    for sign in (-1, 1):
        for length, bottom, top in ((ld, down_bottom - R("poly.8"), join_low), (widest, join_low, join_high),
                                    (lu, join_high, up_top + R("poly.8"))):
            c.box("poly", sign * TO_GATE, bottom, sign * (TO_GATE + length), top)

    # Cross-couple: qb's li reaches the left gate low in the gap, q's the right gate high
    poly_contact(c, -g.cross_x, c1, li_pad=False)
    poly_contact(c, g.cross_x, c2, li_pad=False)
    c.box("npc", -g.cross_x - npc, c1 - npc, g.cross_x + npc, c2 + npc)
    reach = HALF + R("li.5")
    c.box("li", -g.cross_x - reach, c1 - HALF, xd + HALF, c1 + HALF)
    c.box("li", -xu - HALF, c2 - HALF, g.cross_x + reach, c2 + HALF)

    # Take bla_b and blb_b out to the inner lines, and qb up on a met1 riser
    for sign in (-1, 1):
        contact_column(c, sign * x, qb_bottom, wa)
        mcon(c, sign * x, g.access_qb_m)
        line = g.lines[1] if sign < 0 else g.lines[3]
        c.box("met1", min(sign * x, line) - VIA_ACROSS / 2, g.access_qb_m - VIA_ACROSS / 2,
              max(sign * x, line) + VIA_ACROSS / 2, g.access_qb_m + VIA_ACROSS / 2)
        via(c, line, g.access_qb_m)
    contact_column(c, 0, qb_bottom, wa)
    mcon(c, 0, g.access_qb_m)

    # Take bla and blb out to the outer lines, and q up on li
    for sign in (-1, 1):
        contact_column(c, sign * x, q_bottom, wa)
        mcon(c, sign * x, g.access_q_m)
        line = g.lines[0] if sign < 0 else g.lines[4]
        c.box("met1", min(sign * x, line) - VIA_ACROSS / 2, g.access_q_m - VIA_ACROSS / 2,
              max(sign * x, line) + VIA_ACROSS / 2, g.access_q_m + VIA_ACROSS / 2)
        via(c, line, g.access_q_m)
    contact_column(c, 0, q_bottom, wa, high=g.q_run_y + HALF)
    c.box("li", -xd - HALF, g.q_run_y - HALF, HALF, g.q_run_y + HALF)

    # Jog the qb riser over to the pull-down strip's qb column
    m = MCON_ACROSS / 2
    c.box("met1", -m, g.access_qb_m, m, g.jog_y + m)
    c.box("met1", -m, g.jog_y - m, xd + m, g.jog_y + m)

    # Contact the pull-down strip, q, vss and qb
    contact_column(c, -xd, down_bottom, wd, low=g.q_run_y - HALF)
    contact_column(c, 0, down_bottom, wd)
    contact_column(c, xd, down_bottom, wd, high=c1 + HALF)
    mcon(c, 0, g.vss_via_y, pad=False)
    via(c, 0, g.vss_via_y)
    down_m = g.vss_via_y
    mcon(c, -xd, down_m)
    mcon(c, xd, down_m)

    # Contact the pull-up strip, q, vdd and qb
    contact_column(c, -xu, up_bottom, wu, low=c2 - HALF)
    contact_column(c, 0, up_bottom, wu, high=h + HALF)
    contact_column(c, xu, up_bottom, wu)
    mcon(c, -xu, g.pull_up_m)
    mcon(c, xu, g.pull_up_m)

    # Link q and qb between the strips on met1, stepping across where their pitches differ
    middle = up((down_top + up_bottom) / 2)
    for sign, low in ((-1, down_m), (1, g.jog_y)):
        c.box("met1", sign * xd - m, low - m, sign * xd + m, middle + m)
        c.box("met1", sign * xu - m, middle - m, sign * xu + m, g.pull_up_m)
        c.box("met1", min(sign * xd, sign * xu) - m, middle - m, max(sign * xd, sign * xu) + m, middle + m)

    # Draw half of the vdd line, which the row above completes
    mcon(c, 0, h, pad=False)
    c.box("met1", -hw, h - MCON_ACROSS / 2, hw, h)

    # Run the met2 lines, bla, bla_b, vss, blb_b and blb from left to right
    for line in g.lines:
        c.box("met2", line - LINE / 2, 0, line + LINE / 2, h)

    return c.cell, g


# Tile

@dataclass(frozen=True)
class TileFrame:
    """Where the rows, columns and edges of a tile lie."""

    plan: Plan
    rows: int
    columns: int

    @property
    def array_width(self) -> float:
        return round(self.columns * self.plan.width, 4)

    @property
    def array_height(self) -> float:
        return round(self.rows * self.plan.height, 4)

    def column_x(self, column: int) -> float:
        return round((column + 0.5) * self.plan.width, 4)

    def row_y(self, row: int, y: float) -> float:
        """A cell's own y in tile coordinates, for a row mirrored when odd."""
        h = self.plan.height
        return round(row * h + y, 4) if row % 2 == 0 else round((row + 1) * h - y, 4)

    def cell_x(self, column: int, x: float) -> float:
        return round(self.column_x(column) + (x if column % 2 == 0 else -x), 4)

    @property
    def vdd_lines(self) -> list[float]:
        h = self.plan.height
        return [round(row * h + h, 4) for row in range(0, self.rows, 2)]

    @property
    def well_reach(self) -> float:
        """Half the height of an n-well band."""
        return round(self.plan.height - self.plan.bottoms[3] + R("difftap.8"), 4)

    @property
    def top(self) -> float:
        if self.rows % 2:
            return round(self.array_height + self.well_reach + EDGE, 4)
        return round(self.array_height + EDGE, 4)


def open_pieces(low: float, high: float, blocked: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """The parts of low to high that no blocked span covers, each tall enough for an mcon and its met1."""
    pieces, start = [], low
    for block_low, block_high in sorted(blocked):
        if block_high <= start or block_low >= high:
            continue
        pieces.append((start, min(block_low, high)))
        start = max(start, block_high)
    pieces.append((start, high))
    least = R("ct.1") + 2 * R("m1.5")
    return [(round(a, 4), round(b, 4)) for a, b in pieces if b - a >= least - 1e-9]


def tap_column(c: Canvas, frame: TileFrame, side: int, exits: tuple[float, ...] = ()) -> None:
    """Taps, rails and implants beside the array, on the left for side -1 and on the right for +1.

    Each y in exits is a wordline track that runs on met1 through the column to the tile's side.
    """
    origin = 0.0 if side < 0 else frame.array_width

    def at(x: float) -> float:
        return round(origin - x, 4) if side > 0 else round(origin + x, 4)

    def box(layer, left, bottom, right, top):
        c.box(layer, at(left), bottom, at(right), top)

    def cut(layer, x, y, size):
        c.centered(layer, at(x), y, size, size)

    bottom, top = -EDGE, frame.top
    reach = frame.well_reach
    implant_reach = round(frame.plan.height - frame.plan.bottoms[3] + R("psd.5a"), 4)
    bands = [(round(y - reach, 4), round(y + reach, 4)) for y in frame.vdd_lines]
    tap_x = round((TAP_LEFT + TAP_RIGHT) / 2, 4)
    vss_x = round((VSS_RAIL[0] + VSS_RAIL[1]) / 2, 4)
    vdd_x = round((VDD_RAIL[0] + VDD_RAIL[1]) / 2, 4)
    # Keep the n-taps short, so their nsdm ends psdm.2 inside the band's psdm
    ntap = round(implant_reach - R("psd.2") - 0.01 - R("nsd.5a"), 4)

    # Place an n-tap on each vdd line, in its own nsdm
    breaks = []
    for (low, high), y in zip(bands, frame.vdd_lines):
        box("nwell", -TAP_COLUMN, low, 0, high)
        box("tap", TAP_LEFT, y - ntap, TAP_RIGHT, y + ntap)
        box("li", TAP_LEFT, y - ntap, TAP_RIGHT, y + ntap)
        for cy in cut_positions(y - ntap + R("licon.7"), y + ntap - R("licon.7"), CONTACT, R("licon.2")):
            cut("licon", tap_x, cy, CONTACT)
        cut("mcon", tap_x, y, R("ct.1"))
        box("met1", -TAP_COLUMN, y - MCON_ACROSS / 2, 0, y + MCON_ACROSS / 2)
        cut("via", vdd_x, y, R("via.1a"))
        box("met1", VDD_RAIL[0], y - VIA_ALONG / 2, VDD_RAIL[1], y + VIA_ALONG / 2)
        breaks.append((round(y - ntap - R("nsd.5a"), 4), round(y + ntap + R("nsd.5a"), 4)))
        box("nsdm", -TAP_COLUMN, breaks[-1][0], 0, breaks[-1][1])

    # Cover the rest of the column with psdm
    start = bottom
    for low, high in breaks:
        box("psdm", -TAP_COLUMN, start, 0, low)
        start = high
    box("psdm", -TAP_COLUMN, start, 0, top)

    # Run the exiting wordlines across the column, and keep the p-tap's met1 m1.2 clear of them
    half = MCON_ACROSS / 2
    blocked = [(round(y - half - R("m1.2"), 4), round(y + half + R("m1.2"), 4)) for y in exits]
    for y in exits:
        box("met1", -TAP_COLUMN, y - half, 0, y + half)

    # Place p-taps between the bands, their vias to the vss rail clear of the straps' own
    edges = [bottom] + [edge for band in bands for edge in band] + [top]
    via_low, via_high = round(-EDGE + 0.07 + STRAP + 0.2, 4), round(top - 0.07 - STRAP - 0.2, 4)
    for index in range(0, len(edges), 2):
        low, high = edges[index], edges[index + 1]
        if index > 0:
            low = round(low + R("difftap.11"), 4)
        if index + 2 < len(edges):
            high = round(high - R("difftap.11"), 4)
        if high - low < 2 * R("licon.7") + CONTACT:
            continue
        box("tap", TAP_LEFT, low, TAP_RIGHT, high)
        box("li", TAP_LEFT, low, TAP_RIGHT, high)
        for cy in cut_positions(low + R("licon.7"), high - R("licon.7"), CONTACT, R("licon.2")):
            cut("licon", tap_x, cy, CONTACT)
        for piece_low, piece_high in open_pieces(low, high, blocked):
            box("met1", TAP_LEFT, piece_low, -R("m1.2") - 0.005, piece_high)
            for cy in cut_positions(piece_low + R("m1.5"), piece_high - R("m1.5"), R("ct.1"), R("ct.2")):
                cut("mcon", tap_x, cy, R("ct.1"))
            lowest = max(piece_low + R("via.5a"), via_low)
            highest = min(piece_high - R("via.5a"), via_high)
            for cy in cut_positions(lowest, highest, R("via.1a"), 0.5):
                cut("via", vss_x, cy, R("via.1a"))

    # Draw the rails
    box("met2", VSS_RAIL[0], bottom, VSS_RAIL[1], top)
    lines = frame.vdd_lines
    box("met2", VDD_RAIL[0], lines[0] - VIA_ALONG / 2, VDD_RAIL[1], lines[-1] + VIA_ALONG / 2)


def build(name: str, params: BitcellTile, layout: db.Layout | None = None,
          exits: bool = False) -> tuple[db.Layout, db.Cell]:
    """A tile of bitcells with its taps, straps and labels.

    With exits, wla leaves through the left tap column and wlb through the
    right one, on met1 to the tile's sides, and the p-taps' met1 is split
    around them. The signed-off tiles are drawn without.
    """
    if not isinstance(params, BitcellTile):
        raise ValueError(f"params: {params!r} is not a BitcellTile")
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    cell, g = bitcell_cell(layout, f"{name}_bitcell", params.cell)
    frame = TileFrame(g, params.rows, params.columns)
    top = Canvas(layout, name)

    # Place the cells, odd columns mirrored in x and odd rows in y
    codes = {(0, 0): db.Trans.R0, (0, 1): db.Trans.M90, (1, 0): db.Trans.M0, (1, 1): db.Trans.R180}
    for row in range(params.rows):
        for column in range(params.columns):
            y = row * g.height if row % 2 == 0 else (row + 1) * g.height
            trans = db.Trans(codes[(row % 2, column % 2)], nm(frame.column_x(column)), nm(y))
            top.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    # Add taps and rails on both sides
    wla = tuple(frame.row_y(row, g.wordline_y[0]) for row in range(params.rows)) if exits else ()
    wlb = tuple(frame.row_y(row, g.wordline_y[1]) for row in range(params.rows)) if exits else ()
    tap_column(top, frame, -1, wla)
    tap_column(top, frame, 1, wlb)

    # Draw every vdd line whole, and the n-well band over a top row that ends on vdd
    w = frame.array_width
    for y in frame.vdd_lines:
        top.box("met1", 0, y - MCON_ACROSS / 2, w, y + MCON_ACROSS / 2)
    if params.rows % 2:
        implant_reach = g.height - g.bottoms[3] + R("psd.5a")
        top.box("nwell", 0, frame.array_height, w, frame.array_height + frame.well_reach)
        top.box("psdm", 0, frame.array_height, w, frame.array_height + implant_reach)

    # Join the rails and every column's vss line with straps below and above the array
    strap_low = (round(-EDGE + 0.07, 4), round(-EDGE + 0.07 + STRAP, 4))
    strap_high = (round(frame.top - 0.07 - STRAP, 4), round(frame.top - 0.07, 4))
    reach = VDD_RAIL[1]
    for low, high in (strap_low, strap_high):
        middle = round((low + high) / 2, 4)
        top.box("met1", reach, low, w - reach, high)
        for x in ((VSS_RAIL[0] + VSS_RAIL[1]) / 2, w - (VSS_RAIL[0] + VSS_RAIL[1]) / 2):
            top.centered("via", x, middle, R("via.1a"), R("via.1a"))
        for column in range(params.columns):
            x = frame.column_x(column)
            top.centered("via", x, middle, R("via.1a"), R("via.1a"))
            top.centered("met2", x, middle, VIA_ACROSS, VIA_ALONG)
    for column in range(params.columns):
        x = frame.column_x(column)
        top.box("met2", x - LINE / 2, strap_low[0], x + LINE / 2, 0)
        top.box("met2", x - LINE / 2, frame.array_height, x + LINE / 2, strap_high[1])

    label_tile(top, frame)
    return layout, top.cell


def label_tile(top: Canvas, frame: TileFrame) -> None:
    """Pin every port once, bitlines on met2, wordlines and supplies on met1."""
    g = frame.plan
    names = ("bla", "bla_b", "vss", "blb_b", "blb")
    pin_height = 0.3
    y = round(g.height / 2, 4)
    for column in range(frame.columns):
        for name, line in zip(names, g.lines):
            if name == "vss":
                continue
            x = frame.cell_x(column, line)
            top.centered("met2_pin", x, y, LINE, pin_height)
            top.label("met2_label", f"{name}_{column}", x, y)
    x = round(g.width / 2, 4)
    for row in range(frame.rows):
        for name, wordline_y in zip(("wla", "wlb"), g.wordline_y):
            yy = frame.row_y(row, wordline_y)
            top.centered("met1_pin", x, yy, 0.3, MCON_ACROSS)
            top.label("met1_label", f"{name}_{row}", x, yy)
    vdd_y = frame.vdd_lines[0]
    top.centered("met1_pin", -TAP_COLUMN / 2, vdd_y, 0.3, MCON_ACROSS)
    top.label("met1_label", "vdd", -TAP_COLUMN / 2, vdd_y)
    strap_y = round(-EDGE + 0.07 + STRAP / 2, 4)
    top.centered("met1_pin", round(frame.array_width / 2, 4), strap_y, 0.3, STRAP)
    top.label("met1_label", "vss", round(frame.array_width / 2, 4), strap_y)

