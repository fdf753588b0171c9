"""Column periphery layouts"""

import math

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas, cut_positions
from vinprim.layout.wiring import Placed, place_row
from vinprim.periphery.column import (BITLINE_B_X, BITLINE_X, COLUMN_WIDTH, LINE_WIDTH, VSS_X, OutputBuffer,
                                      Precharge, WriteDriver)
from vinprim.rows import alternating

R = tech.rule

HALF = round(COLUMN_WIDTH / 2, 4)
CONTACT = R("licon.1")

# Met1 strip of a source or drain column, and the pads of a via, across and along a wire
STRIP = round(R("via.1a") + 2 * R("via.4a"), 4)
VIA_ACROSS = STRIP
VIA_ALONG = round(R("via.1a") + 2 * R("via.5a"), 4)

# Gate pad met1 reach past the pad's centre, towards and away from the diffusion, as finger_row draws it
LANDING_NEAR = round(R("ct.1") / 2 + R("m1.5"), 4)
LANDING_FAR = round(tech.snap(R("m1.6") / STRIP + tech.GRID) - LANDING_NEAR, 4)

# Tap strips and their clearance from the side edges, so mirrored neighbours keep difftap.3
TAP_HEIGHT = devices.RING_TAP
PTAP_REACH = round(HALF - R("difftap.3") / 2, 4)
NTAP_REACH = round(HALF - R("difftap.10"), 4)

# Clearances from the top and bottom edges, each half of a spacing rule, so any two cells
# drawn to them abut. The n-well keeps half of nwell.2a.
IMPLANT_EDGE = round(R("nsd.2") / 2, 4)
WELL_EDGE = round(R("nwell.2a") / 2, 4)
METAL_EDGE = round(R("m1.2") / 2, 4)

# Keep met2 pads this far below the top edge, because a bitcell tile draws its vss strap
# via pads 0.04 um inside its bottom edge
TOP_PAD_EDGE = round(R("m2.2") - 0.04, 4)

# First source or drain column of the pitch cells' rows, just right of the bl_b line, so that
# the write driver's data gate via, one and a half gate pitches further, clears the vss line
FIRST_COLUMN = round(BITLINE_B_X + 0.005, 4)

# Li from the pull-ups' vdd column to the n-tap, once it clears the row's own li
VDD_LI = 0.4


def up(value: float) -> float:
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 4)


def column_reach(row: devices.Row, layer: str) -> tuple[float, float]:
    """How far a row's source and drain columns reach on a layer, below its diffusion and above it."""
    index = row.cell.layout().layer(*tech.layer(layer))
    x = devices.nm(row.columns[0])
    for shape in row.cell.shapes(index).each():
        box = shape.dbbox()
        if shape.bbox().left < x < shape.bbox().right and box.bottom < row.finger_width / 2 < box.top:
            return round(-box.bottom, 4), round(box.top - row.finger_width, 4)
    raise ValueError(f"{row.cell.name}: no {layer} over its first column")


def outer_reach(placed: Placed, layer: str) -> tuple[float, float]:
    """The lowest and highest y that a placed row's columns reach on a layer."""
    below, above = column_reach(placed.row, layer)
    if placed.flip:
        below, above = above, below
    return round(placed.y - below, 4), round(placed.top + above, 4)


def middle(placed: Placed) -> float:
    return tech.snap(placed.y + placed.row.finger_width / 2)


def gate_reach(row: devices.Row) -> float:
    """Distance from the diffusion's edge to the centre of its gate pads."""
    return round(row.gate_pad_y - row.finger_width, 4)


# Drawing helpers

def strip(canvas: Canvas, x: float, low: float, high: float) -> None:
    canvas.box("met1", x - STRIP / 2, min(low, high), x + STRIP / 2, max(low, high))


def via(canvas: Canvas, x: float, y: float, horizontal: bool = False) -> None:
    """A via with met1 and met2 pads, the met1 pad long in x if asked and the met2 pad long in y."""
    size = R("via.1a")
    canvas.centered("via", x, y, size, size)
    if horizontal:
        canvas.centered("met1", x, y, VIA_ALONG, VIA_ACROSS)
    else:
        canvas.centered("met1", x, y, VIA_ACROSS, VIA_ALONG)
    canvas.centered("met2", x, y, VIA_ACROSS, VIA_ALONG)


def bar(canvas: Canvas, y: float, left: float, right: float, height: float = VIA_ACROSS) -> None:
    canvas.box("met1", left, y - height / 2, right, y + height / 2)


def line(canvas: Canvas, x: float, bottom: float, top: float) -> None:
    canvas.box("met2", x - LINE_WIDTH / 2, bottom, x + LINE_WIDTH / 2, top)


def tap_rail(canvas: Canvas, left: float, right: float, bottom: float,
             rail: tuple[float, float]) -> float:
    """A contacted tap strip from left to right, its implant left to the caller, with a met1 rail over it
    from rail[0] to rail[1]; returns its top."""
    top = round(bottom + TAP_HEIGHT, 4)
    canvas.box("tap", left, bottom, right, top)
    canvas.box("li", left, bottom, right, top)
    canvas.box("met1", rail[0], bottom, rail[1], top)
    middle = round((bottom + top) / 2, 4)
    for x in cut_positions(left + R("licon.7"), right - R("licon.7"), CONTACT, R("licon.2")):
        canvas.centered("licon", x, middle, CONTACT, CONTACT)
    for x in cut_positions(left + R("m1.4"), right - R("m1.4"), R("ct.1"), R("ct.2")):
        canvas.centered("mcon", x, middle, R("ct.1"), R("ct.1"))
    return top


def pin(canvas: Canvas, layer: str, net: str, x: float, y: float, width: float, height: float) -> None:
    canvas.centered(f"{layer}_pin", x, y, width, height)
    canvas.label(f"{layer}_label", net, x, y)


def row_at(canvas: Canvas, row: devices.Row, first_column: float, bottom: float, flip: bool = False) -> Placed:
    """Place a row with its first source or drain column at x = first_column."""
    return place_row(canvas, row, tech.snap(first_column - row.columns[0]), tech.snap(bottom), flip)


def check_fit(name: str, placed: Placed) -> None:
    """Raise ValueError where a row's diffusion leaves the column less than half of difftap.3 to its side."""
    left, right = placed.x, placed.x + placed.row.width
    reach = HALF - R("difftap.3") / 2
    if left < -reach - 1e-9 or right > reach + 1e-9:
        raise ValueError(f"{name}: the row spans {left:.3f} to {right:.3f} um, past the column's "
                         f"+-{reach:.3f} um")


# Precharge

def precharge(layout: db.Layout, name: str, params: Precharge) -> db.Cell:
    """The equaliser row under the pull-up row, their gate pads on one clk rail between them.

    The origin is the column's centre at the bottom edge. bl_b is the first
    column of both rows, under its own line. The pull-ups' bl column joins
    the bl line on a met1 jog above the row, and their vdd column rises to the
    n-tap on li under that jog.
    """
    p = params
    c = Canvas(layout, name)
    pull_ups = devices.finger_row(layout, f"{name}_pull_ups", "pfet_01v8", p.pull_up_width, p.length,
                                  ["bl_b", "vdd", "bl"], ["clk", "clk"], p.kit)
    equaliser = devices.finger_row(layout, f"{name}_equaliser", "pfet_01v8", p.equaliser_width, p.length,
                                   ["bl_b", "bl"], ["clk"], p.kit)
    first = FIRST_COLUMN

    # Place the p-tap rail, and the equaliser's bl jog between it and the row
    ptap_bottom = round(IMPLANT_EDGE + R("psd.5a"), 4)
    ptap_top = tap_rail(c, -PTAP_REACH, PTAP_REACH, ptap_bottom, (-HALF, HALF))
    low_jog = up(ptap_top + R("m1.2") + VIA_ALONG / 2)
    below = column_reach(equaliser, "met1")[0]
    equaliser_bottom = up(max(low_jog + VIA_ALONG / 2 + R("m1.2") + below,
                              ptap_top + R("difftap.11") + R("difftap.8")))

    # Place the rows, their gate pads meeting on one line
    low = row_at(c, equaliser, first, equaliser_bottom)
    clk_y = low.pad_y
    high = row_at(c, pull_ups, first, clk_y + gate_reach(pull_ups), flip=True)
    for placed in (low, high):
        check_fit(name, placed)
    high_jog = up(outer_reach(high, "met1")[1] + R("m1.2") + VIA_ALONG / 2)
    ntap_bottom = up(max(high_jog + VIA_ALONG / 2 + R("m1.2"), high.top + R("difftap.3")))
    ntap_top = tap_rail(c, -NTAP_REACH, NTAP_REACH, ntap_bottom, (-HALF, HALF))
    well_top = round(ntap_top + R("difftap.10"), 4)
    height = up(well_top + WELL_EDGE)

    # Cover the wells and implants out to the side edges, so neighbours merge
    c.box("psdm", -HALF, IMPLANT_EDGE, HALF, round(high.top + R("psd.5a"), 4))
    c.box("nsdm", -HALF, round(ntap_bottom - R("nsd.5a"), 4), HALF, round(ntap_top + R("nsd.5a"), 4))
    c.box("nwell", -HALF, up(ptap_top + R("difftap.11")), HALF, well_top)

    # Join bl_b of both rows to its line
    for placed in (low, high):
        via(c, placed.column(0), middle(placed))

    # Join the equaliser's bl to its line under the row
    x = low.column(1)
    strip(c, x, low.y, low_jog)
    bar(c, low_jog, BITLINE_X, x + STRIP / 2, VIA_ALONG)
    via(c, BITLINE_X, low_jog)

    # Join the pull-ups' bl to its line above the row
    x = high.column(2)
    strip(c, x, high.top, high_jog)
    bar(c, high_jog, BITLINE_X, x + STRIP / 2, VIA_ALONG)
    via(c, BITLINE_X, high_jog)

    # Run the pull-ups' vdd column up to the n-tap on li, widened once clear of the row's own li
    x = high.column(1)
    c.box("li", x - CONTACT / 2, high.y, x + CONTACT / 2, ntap_bottom)
    c.box("li", x - VDD_LI / 2, up(outer_reach(high, "li")[1] + R("li.3")), x + VDD_LI / 2, ntap_bottom)

    # Draw the clk rail over the gate pads
    c.box("met1", -HALF, clk_y - LANDING_FAR, HALF, clk_y + LANDING_FAR)

    # Tie the p-tap to the vss line
    via(c, VSS_X, round((ptap_bottom + ptap_top) / 2, 4))

    # Run the met2 lines through the cell
    for x in (BITLINE_X, BITLINE_B_X, VSS_X):
        line(c, x, 0, height)

    # Label the ports
    label_y = round(height - 0.3, 4)
    pin(c, "met2", "bl", BITLINE_X, label_y, LINE_WIDTH, 0.3)
    pin(c, "met2", "bl_b", BITLINE_B_X, label_y, LINE_WIDTH, 0.3)
    pin(c, "met2", "vss", VSS_X, label_y, LINE_WIDTH, 0.3)
    pin(c, "met1", "clk", 0.5, clk_y, 0.3, 2 * LANDING_FAR)
    pin(c, "met1", "vdd", 0.5, round((ntap_bottom + ntap_top) / 2, 4), 0.3, TAP_HEIGHT)
    return c.cell


# Write driver

def write_driver(layout: db.Layout, name: str, params: WriteDriver) -> db.Cell:
    """The inverter at the bottom, then the bl_b stack, the wen rail, and the bl stack at the top.

    The origin is the column's centre at the bottom edge. Each stack is one
    two-finger row, its wen gate next to the bitline column. The bl stack
    faces down and the bl_b stack up, so their gate pads meet at the wen rail.
    din_b runs on met2 from the inverter to the bl stack's data gate, and
    din_q on met2 from the bottom edge to the inverter and the bl_b stack.
    """
    p = params
    c = Canvas(layout, name)
    n_inverter = devices.finger_row(layout, f"{name}_inverter_n", "nfet_01v8", p.inverter_n_width, p.length,
                                    ["vss", "din_b"], ["din_q"], p.kit)
    p_inverter = devices.finger_row(layout, f"{name}_inverter_p", "pfet_01v8", p.inverter_p_width, p.length,
                                    ["vdd", "din_b"], ["din_q"], p.kit)
    right_stack = devices.finger_row(layout, f"{name}_stack_bl_b", "nfet_01v8", p.stack_width, p.length,
                                     ["bl_b", "xr", "vss"], ["wen", "din_q"], p.kit)
    left_stack = devices.finger_row(layout, f"{name}_stack_bl", "nfet_01v8", p.stack_width, p.length,
                                    ["bl", "xl", "vss"], ["wen", "din_b"], p.kit)
    first = FIRST_COLUMN
    pitch = right_stack.pitch
    din_b_x = tech.snap(first + 1.5 * pitch)
    din_q_x = up(din_b_x + LINE_WIDTH / 2 + R("m2.2") + VIA_ACROSS / 2)

    # Keep din_b's via pads clear of the vss line, and din_q's inside the column
    if din_b_x - VIA_ACROSS / 2 < VSS_X + LINE_WIDTH / 2 + R("m2.2") - 1e-9:
        raise ValueError(f"{name}: the data gate's via at x = {din_b_x} comes too near the vss line")
    if din_q_x + VIA_ALONG / 2 > HALF - METAL_EDGE + 1e-9:
        raise ValueError(f"{name}: the din_q line at x = {din_q_x} leaves the column")

    # Place the p-tap rail and the inverter, its two rows meeting at one gate pad
    ptap_bottom = round(IMPLANT_EDGE + R("psd.5a"), 4)
    ptap_top = tap_rail(c, -PTAP_REACH, PTAP_REACH, ptap_bottom, (-HALF, HALF))
    inverter_first = round(din_b_x - pitch, 4)
    n_row = row_at(c, n_inverter, inverter_first, up(ptap_top + R("difftap.3")))
    gate_y = n_row.pad_y
    p_row = row_at(c, p_inverter, inverter_first, gate_y + gate_reach(p_inverter), flip=True)

    # Place the n-tap rail over the inverter, then the bl_b stack
    ntap_bottom = up(p_row.top + R("difftap.3"))
    ntap_top = tap_rail(c, -NTAP_REACH, NTAP_REACH, ntap_bottom, (-HALF, HALF))
    well_top = round(ntap_top + R("difftap.10"), 4)
    low_jog = up(ntap_top + R("m1.2") + VIA_ACROSS / 2)
    below = column_reach(right_stack, "met1")[0]
    low = row_at(c, right_stack, first, up(max(low_jog + VIA_ACROSS / 2 + R("m1.2") + below,
                                               well_top + R("difftap.9"))))

    # Stack the bl row above the wen rail, far enough that each gate landing clears it
    low_pad = low.pad_y
    wen_y = round(low_pad + LANDING_FAR + R("m1.2") + VIA_ACROSS / 2, 4)
    high_pad = up(max(wen_y + VIA_ACROSS / 2 + R("m1.2") + LANDING_FAR,
                      wen_y + VIA_ACROSS / 2 + R("m1.2") + VIA_ALONG / 2))
    high = row_at(c, left_stack, first, high_pad + gate_reach(left_stack), flip=True)
    for placed in (n_row, p_row, low, high):
        check_fit(name, placed)
    high_jog = up(outer_reach(high, "met1")[1] + R("m1.2") + VIA_ACROSS / 2)
    height = up(high_jog + max(VIA_ACROSS / 2 + METAL_EDGE, VIA_ALONG / 2 + TOP_PAD_EDGE))

    # Cover the wells and implants out to the side edges
    c.box("psdm", -HALF, IMPLANT_EDGE, HALF, round(ptap_top + R("psd.5a"), 4))
    c.box("nsdm", -HALF, round(n_row.y - R("nsd.5a"), 4), HALF, round(n_row.top + R("nsd.5a"), 4))
    c.box("psdm", -HALF, round(p_row.y - R("psd.5a"), 4), HALF, round(p_row.top + R("psd.5a"), 4))
    c.box("nsdm", -HALF, round(ntap_bottom - R("nsd.5a"), 4), HALF, round(high.top + R("nsd.5a"), 4))
    c.box("nwell", -HALF, round(p_row.y - R("difftap.8"), 4), HALF, well_top)

    # Tie the inverter's supplies to their rails and the p-tap to the vss line
    strip(c, n_row.column(0), ptap_top - 0.1, n_row.y + 0.1)
    strip(c, p_row.column(0), p_row.top - 0.1, ntap_bottom + 0.1)
    via(c, VSS_X, round((ptap_bottom + ptap_top) / 2, 4))

    # Join the inverter's output to the din_b line
    for placed in (n_row, p_row):
        via(c, placed.column(1), middle(placed))

    # Take the inverter's gate across to the din_q line
    bar(c, gate_y, n_row.finger(0) - STRIP / 2, din_q_x)
    via(c, din_q_x, gate_y, horizontal=True)

    # Join bl_b to its line, and the bl_b stack's vss column to the vss line under the row
    via(c, low.column(0), middle(low))
    strip(c, low.column(2), low.y, low_jog)
    bar(c, low_jog, VSS_X - VIA_ALONG / 2, low.column(2) + STRIP / 2)
    via(c, VSS_X, low_jog, horizontal=True)

    # Take the bl_b stack's data gate to the din_q line, and join both wen gates over the wen rail
    bar(c, low_pad, low.finger(1) - STRIP / 2, din_q_x)
    via(c, din_q_x, low_pad, horizontal=True)
    c.box("met1", -HALF, wen_y - VIA_ACROSS / 2, HALF, wen_y + VIA_ACROSS / 2)
    strip(c, low.finger(0), low_pad, high_pad)

    # Drop din_b onto the bl stack's data gate
    via(c, high.finger(1), high_pad)

    # Join bl to its line beside the row, and the bl stack's vss column to the vss line above it
    bar(c, middle(high), BITLINE_X, high.column(0), VIA_ALONG)
    via(c, BITLINE_X, middle(high))
    strip(c, high.column(2), high.top, high_jog)
    bar(c, high_jog, VSS_X - VIA_ALONG / 2, high.column(2) + STRIP / 2)
    via(c, VSS_X, high_jog, horizontal=True)

    # Run the met2 lines: bl, bl_b and vss through the cell, din_q up from the bottom edge
    for x in (BITLINE_X, BITLINE_B_X, VSS_X):
        line(c, x, 0, height)
    line(c, din_q_x, 0, low_pad)
    line(c, din_b_x, middle(n_row), high_pad)

    # Label the ports
    label_y = round(height - 0.3, 4)
    pin(c, "met2", "bl", BITLINE_X, label_y, LINE_WIDTH, 0.3)
    pin(c, "met2", "bl_b", BITLINE_B_X, label_y, LINE_WIDTH, 0.3)
    pin(c, "met2", "vss", VSS_X, label_y, LINE_WIDTH, 0.3)
    pin(c, "met2", "din_q", din_q_x, 0.3, LINE_WIDTH, 0.3)
    pin(c, "met1", "wen", 0.5, wen_y, 0.3, VIA_ACROSS)
    pin(c, "met1", "vdd", 0.5, round((ntap_bottom + ntap_top) / 2, 4), 0.3, TAP_HEIGHT)
    return c.cell


# Output buffer

def output_buffer(layout: db.Layout, name: str, params: OutputBuffer) -> db.Cell:
    """Two inverters side by side, n rows under p rows, each n and p pair meeting at its gate pads.

    The origin is the lower left corner. q arrives on the first inverter's
    gate pad, qb runs from the first inverter's drains on met2 and along the
    pad line on met1 to the second inverter's gates, and dout is a met2 line
    over the second inverter's drain columns.
    """
    p = params
    c = Canvas(layout, name)
    n_first = devices.finger_row(layout, f"{name}_first_n", "nfet_01v8", p.first_n_width, p.length,
                                 ["vss", "qb"], ["q"], p.kit)
    p_first = devices.finger_row(layout, f"{name}_first_p", "pfet_01v8", p.first_p_width, p.length,
                                 ["vdd", "qb"], ["q"], p.kit)
    n_second = devices.finger_row(layout, f"{name}_second_n", "nfet_01v8", p.second_n_width, p.length,
                                  *alternating("vss", "dout", "qb", p.second_fingers), p.kit)
    p_second = devices.finger_row(layout, f"{name}_second_p", "pfet_01v8", p.second_p_width, p.length,
                                  *alternating("vdd", "dout", "qb", p.second_fingers), p.kit)

    # Place the p-tap rail, then the n rows with their tops on one line
    ptap_bottom = R("psd.5a")
    first_x = R("difftap.8")
    second_x = round(first_x + n_first.width + R("difftap.3"), 4)
    width = round(second_x + n_second.width + R("difftap.8"), 4)
    ptap_top = tap_rail(c, R("psd.5a"), width - R("psd.5a"), ptap_bottom, (0, width))
    n_top = up(ptap_top + R("difftap.3") + max(p.first_n_width, p.second_n_width))
    rows = {}
    for key, row, x in (("n_first", n_first, first_x), ("n_second", n_second, second_x)):
        rows[key] = place_row(c, row, x, round(n_top - row.finger_width, 4))
    gate_y = rows["n_first"].pad_y
    p_bottom = round(gate_y + gate_reach(p_first), 4)
    for key, row, x in (("p_first", p_first, first_x), ("p_second", p_second, second_x)):
        rows[key] = place_row(c, row, x, p_bottom, flip=True)
    p_top = max(rows["p_first"].top, rows["p_second"].top)
    ntap_bottom = up(p_top + R("difftap.3"))
    ntap_top = tap_rail(c, R("difftap.10"), width - R("difftap.10"), ntap_bottom, (0, width))
    height = round(ntap_top + R("difftap.10"), 4)

    # Cover the wells and implants
    n_low = min(rows["n_first"].y, rows["n_second"].y)
    c.box("psdm", 0, 0, width, round(ptap_top + R("psd.5a"), 4))
    c.box("nsdm", 0, round(n_low - R("nsd.5a"), 4), width, round(n_top + R("nsd.5a"), 4))
    c.box("psdm", 0, round(p_bottom - R("psd.5a"), 4), width, round(p_top + R("psd.5a"), 4))
    c.box("nsdm", 0, round(ntap_bottom - R("nsd.5a"), 4), width, height)
    c.box("nwell", 0, round(p_bottom - R("difftap.8"), 4), width, height)

    # Run every supply column to its rail
    for key, low, high in (("n_first", ptap_top - 0.1, None), ("n_second", ptap_top - 0.1, None),
                           ("p_first", None, ntap_bottom + 0.1), ("p_second", None, ntap_bottom + 0.1)):
        placed = rows[key]
        for index, net in enumerate(placed.row.diffusion_nets):
            if net in ("vss", "vdd"):
                if low is not None:
                    strip(c, placed.column(index), low, placed.y + 0.1)
                else:
                    strip(c, placed.column(index), placed.top - 0.1, high)

    # Join the first inverter's drains on met2 and drop qb onto the pad line beside its gate
    qb_x = rows["n_first"].column(1)
    middles = [middle(rows[key]) for key in ("n_first", "p_first")]
    for key, y in zip(("n_first", "p_first"), middles):
        via(c, qb_x, y)
    line(c, qb_x, middles[0], middles[1])
    drop_x = round(rows["n_first"].finger(0) + STRIP / 2 + R("m1.2") + VIA_ACROSS / 2, 4)
    via(c, drop_x, gate_y)
    c.box("met2", qb_x - LINE_WIDTH / 2, gate_y - VIA_ALONG / 2, drop_x, gate_y + VIA_ALONG / 2)
    bar(c, gate_y, drop_x - VIA_ACROSS / 2, rows["n_second"].finger(p.second_fingers - 1) + STRIP / 2,
        2 * LANDING_FAR)

    # Join the second inverter's drains on met2, across every dout column
    dout_columns = [index for index, net in enumerate(n_second.diffusion_nets) if net == "dout"]
    for index in dout_columns:
        x = rows["n_second"].column(index)
        ys = []
        for key in ("n_second", "p_second"):
            y = middle(rows[key])
            via(c, x, y)
            ys.append(y)
        line(c, x, ys[0], ys[1])
    if len(dout_columns) > 1:
        y = middle(rows["p_second"])
        c.box("met2", rows["n_second"].column(dout_columns[0]), y - VIA_ALONG / 2,
              rows["n_second"].column(dout_columns[-1]), y + VIA_ALONG / 2)

    # Label the ports
    q_x = rows["n_first"].finger(0)
    pin(c, "met1", "q", q_x, gate_y, STRIP, 2 * LANDING_FAR)
    dout_x = rows["n_second"].column(dout_columns[0])
    pin(c, "met2", "dout", dout_x, tech.snap((gate_y + p_bottom) / 2), LINE_WIDTH, 0.3)
    pin(c, "met1", "vss", round(width / 2, 4), round((ptap_bottom + ptap_top) / 2, 4), 0.3, TAP_HEIGHT)
    pin(c, "met1", "vdd", round(width / 2, 4), round((ntap_bottom + ntap_top) / 2, 4), 0.3, TAP_HEIGHT)
    return c.cell


BUILDERS = {Precharge: precharge, WriteDriver: write_driver, OutputBuffer: output_buffer}


def build(name: str, params, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell of a column periphery parameter object."""
    if type(params) not in BUILDERS:
        raise ValueError(f"periphery: no column layout for {name!r} ({type(params).__name__})")
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    return layout, BUILDERS[type(params)](layout, name, params)
