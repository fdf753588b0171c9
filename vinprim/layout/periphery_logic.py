"""Port logic layouts"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas, cut_positions
from vinprim.periphery.logic import (ADDRESS_BITS, LENGTH, ROW_PITCH, ROWS, WORDLINE_Y, DelayChain, Decoder,
                                     InputLatches, Latch, WriteEnable)

R = tech.rule

CONTACT = R("licon.1")
HALF = CONTACT / 2
# A diffusion's end past the centre of its outer contact column
END = round(HALF + R("licon.5c"), 4)
# Least distance between the facing contact columns of two diffusions
STRIP_GAP = round(2 * END + R("difftap.3"), 4)

# Rules that the rule table leaves out, um: gate to tap (poly.6), npc to gate (npc.4), and the poly
# contact to psdm space that Magic adds to psd.5a as a space to p diffusion (licon.9)
GATE_TO_TAP = 0.3
NPC_TO_GATE = 0.09
LICON_TO_PSDM = 0.11

# Tap rails, centred on the row edges
RAIL = 0.34
RAIL_HALF = RAIL / 2
RAIL_INSET = 0.2
# Diffusion edge from a rail's centre, so each gate keeps poly.6 from the tap
RAIL_CLEAR = round(RAIL_HALF + GATE_TO_TAP + 0.01, 4)
# Diffusion from the sides of a cell, so abutted cells keep difftap.3 and nwell encloses p diffusion
SIDE = 0.2

# Gate contact rows: the first one past the n diffusion keeps its npc clear of the gates, and the
# p diffusion sits far enough past the last one for licon.9
PAD_OVER_N = round(NPC_TO_GATE + 0.01 + R("licon.15") + HALF, 4)
PAD_UNDER_P = round(HALF + LICON_TO_PSDM + R("psd.5a"), 4)
LEVEL_GAP = 0.5

# Poly, li and met1 around a gate contact, long in y
POLY_PAD = (round(CONTACT + 2 * R("licon.8"), 4), round(CONTACT + 2 * R("licon.8a"), 4))
LI_PAD = (R("li.1"), 0.35)
MCON_PAD = (round(R("ct.1") + 2 * R("m1.4"), 4), round(R("ct.1") + 2 * R("m1.5"), 4))
WIRE = MCON_PAD[0]
LI_WIRE = R("li.1")
# Lowest centre of a met1 pin stub above the vss rail
PIN_LOW = round(RAIL_HALF + R("m1.2") + 0.03 + WIRE / 2, 4)

# A via with its pads, long in x (across) or in y (along)
VIA_SHORT = round(R("via.1a") + 2 * R("via.4a"), 4)
VIA_LONG = round(R("via.1a") + 2 * R("via.5a"), 4)

PITCH = 0.72
# Decoder gates, wide enough for a met2 address line on each side of a gate
TRACK_PITCH = 0.82
TRACK_OFFSET = 0.205
TRACK_WIDTH = VIA_SHORT


def up(value: float, step: float = tech.GRID) -> float:
    return round(math.ceil(value / step - 1e-6) * step, 4)


@dataclass(frozen=True)
class Frame:
    """Heights in a row, from the vss rail's centre at 0 to the vdd rail's centre.

    n diffusions end at n_top and p diffusions start at p_bottom, so the gate
    contacts of every strip share the rows between them.
    """

    n_width: float
    p_width: float
    levels: int = 1
    pitch: float | None = None

    @property
    def n_top(self) -> float:
        return round(RAIL_CLEAR + self.n_width, 4)

    @property
    def pads(self) -> tuple[float, ...]:
        first = self.n_top + PAD_OVER_N
        return tuple(round(first + index * LEVEL_GAP, 4) for index in range(self.levels))

    @property
    def p_bottom(self) -> float:
        return round(self.pads[-1] + PAD_UNDER_P, 4)

    @property
    def p_top(self) -> float:
        return round(self.p_bottom + self.p_width, 4)

    @property
    def height(self) -> float:
        least = up(self.p_top + RAIL_CLEAR)
        if self.pitch is None:
            return least
        if self.pitch < least - 1e-9:
            raise ValueError(f"widths: the diffusions need a row of {least} um, more than the {self.pitch} um pitch")
        return self.pitch


class Pen:
    """Draws in a row's own coordinates, which sit at (x, y) in the cell and may be mirrored in y."""

    def __init__(self, canvas: Canvas, x: float = 0.0, y: float = 0.0, flip: bool = False):
        self.canvas = canvas
        self.x, self.y, self.flip = x, y, flip

    def at(self, x: float, y: float) -> tuple[float, float]:
        return round(self.x + x, 4), round(self.y - y if self.flip else self.y + y, 4)

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> None:
        x0, y0 = self.at(left, bottom)
        x1, y1 = self.at(right, top)
        self.canvas.box(layer, x0, y0, x1, y1)

    def centered(self, layer: str, x: float, y: float, width: float, height: float) -> None:
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer: str, points: list[tuple[float, float]], width: float) -> None:
        """Horizontal and vertical segments through the points, each reaching half its width past its ends."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
                raise ValueError(f"wire: ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin(self, layer: str, net: str, x: float, y: float, width: float, height: float) -> None:
        self.centered(f"{layer}_pin", x, y, width, height)
        cx, cy = self.at(x, y)
        self.canvas.label(f"{layer}_label", net, cx, cy)


# Drawing helpers

def mcon(pen: Pen, x: float, y: float) -> None:
    pen.centered("mcon", x, y, R("ct.1"), R("ct.1"))
    pen.centered("met1", x, y, *MCON_PAD)


def via(pen: Pen, x: float, y: float, along_y: bool = True) -> None:
    """A via with met1 and met2 pads, long in y, or long in x on met1 only if along_y is False."""
    pen.centered("via", x, y, R("via.1a"), R("via.1a"))
    pen.centered("met1", x, y, *((VIA_SHORT, VIA_LONG) if along_y else (VIA_LONG, VIA_SHORT)))
    pen.centered("met2", x, y, VIA_SHORT, VIA_LONG)


def gate_pad(pen: Pen, x: float, y: float, metal: bool = False) -> None:
    """A poly contact on a gate, with its li pad, and an mcon and met1 pad if metal."""
    pen.centered("poly", x, y, *POLY_PAD)
    pen.centered("licon", x, y, CONTACT, CONTACT)
    pen.centered("li", x, y, *LI_PAD)
    if metal:
        mcon(pen, x, y)


def poly(pen: Pen, x: float, low: float, high: float) -> None:
    pen.box("poly", x - LENGTH / 2, low, x + LENGTH / 2, high)


@dataclass
class Strip:
    """One diffusion with contact columns and gates, as drawn."""

    kind: str
    columns: list[float]
    gates: list[float]
    nets: list
    bottom: float
    top: float
    contacts: dict = field(default_factory=dict)

    @property
    def left(self) -> float:
        return round(self.columns[0] - END, 4)

    @property
    def right(self) -> float:
        return round(self.columns[-1] + END, 4)

    def x(self, net: str) -> list[float]:
        return [x for x, name in zip(self.columns, self.nets) if name == net]


def strip(pen: Pen, frame: Frame, kind: str, first: float, pitch: float, nets: list, width: float) -> Strip:
    """A diffusion whose contact columns start at first, every pitch, on nets (None leaves a column
    without contacts). n strips end at the frame's n_top and p strips start at its p_bottom.

    Supply columns run on li to their rail, vss from an n strip and vdd from a p strip. Every gate is
    drawn across the diffusion with its poly.8 end caps.
    """
    columns = [round(first + index * pitch, 4) for index in range(len(nets))]
    gates = [round(x + pitch / 2, 4) for x in columns[:-1]]
    if kind == "n":
        bottom, top = round(frame.n_top - width, 4), frame.n_top
    else:
        bottom, top = frame.p_bottom, round(frame.p_bottom + width, 4)
    drawn = Strip(kind, columns, gates, list(nets), bottom, top)
    pen.box("diff", drawn.left, bottom, drawn.right, top)

    # Contact every column that has a net
    offsets = cut_positions(bottom + R("licon.5c"), top - R("licon.5c"), CONTACT, R("licon.2"))
    li_low = round(offsets[0] - HALF - R("li.5"), 4)
    li_high = round(offsets[-1] + HALF + R("li.5"), 4)
    for x, net in zip(columns, nets):
        if net is None:
            continue
        for y in offsets:
            pen.centered("licon", x, y, CONTACT, CONTACT)
        low, high = li_low, li_high
        if kind == "n" and net == "vss":
            low = 0.0
        if kind == "p" and net == "vdd":
            high = frame.height
        pen.box("li", x - HALF, low, x + HALF, high)
        drawn.contacts[x] = (offsets, li_low, li_high)

    # Draw the gates
    cap = R("poly.8")
    for x in gates:
        poly(pen, x, bottom - cap, top + cap)
    return drawn


def join(pen: Pen, n_strip: Strip, p_strip: Strip, x: float) -> None:
    """Run li across the channel from an n column to the p column above it."""
    low = n_strip.contacts[x][2]
    high = p_strip.contacts[x][1]
    pen.box("li", x - HALF, low - 0.01, x + HALF, high + 0.01)


def pick_up(pen: Pen, strip_: Strip, x: float, y: float | None = None) -> float:
    """An mcon on a contact column's li at y, or at its first contact; returns the height."""
    offsets, low, high = strip_.contacts[x]
    if y is None:
        y = offsets[0] if strip_.kind == "n" else offsets[-1]
    if y < low + HALF - 1e-9 or y > high - HALF + 1e-9:
        pen.box("li", x - HALF, min(low, y - HALF), x + HALF, max(high, y + HALF))
    mcon(pen, x, y)
    return y


def wells(pen: Pen, frame: Frame, width: float, low: float, high: float, top_rail: bool = True) -> None:
    """nsdm from the lowest n diffusion's bottom (low), psdm up to the highest p diffusion's top (high),
    and the n-well from the p diffusions up past the vdd rail, or up to the row's edge only."""
    pen.box("nsdm", 0, low - R("nsd.5a"), width, frame.n_top + R("nsd.5a"))
    pen.box("psdm", 0, frame.p_bottom - R("psd.5a"), width, high + R("psd.5a"))
    well_top = frame.height + RAIL_HALF + R("difftap.10") if top_rail else frame.height
    pen.box("nwell", 0, frame.p_bottom - R("difftap.8"), width, well_top)


def channel_npc(pen: Pen, frame: Frame, width: float) -> None:
    reach = R("licon.15") + HALF
    pen.box("npc", 0, frame.pads[0] - reach, width, frame.pads[-1] + reach)


def rail(pen: Pen, kind: str, y: float, width: float, metal: tuple[float, float] | None = None) -> None:
    """A contacted tap strip centred on y across the cell, li over it, and met1 from metal[0] to metal[1]."""
    left, right = RAIL_INSET, round(width - RAIL_INSET, 4)
    pen.box("tap", left, y - RAIL_HALF, right, y + RAIL_HALF)
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = R("psd.5a") if kind == "ptap" else R("nsd.5a")
    pen.box(implant, 0, y - RAIL_HALF - enclosure, width, y + RAIL_HALF + enclosure)
    pen.box("li", 0, y - RAIL_HALF, width, y + RAIL_HALF)
    for x in cut_positions(left + R("licon.7"), right - R("licon.7"), CONTACT, R("licon.2")):
        pen.centered("licon", x, y, CONTACT, CONTACT)
    start, stop = metal if metal is not None else (0.0, width)
    pen.box("met1", start, y - RAIL_HALF, stop, y + RAIL_HALF)
    for x in cut_positions(max(start, left) + R("licon.7"), min(stop, right) - R("licon.7"), R("ct.1"), R("ct.2")):
        pen.centered("mcon", x, y, R("ct.1"), R("ct.1"))


# Latch

@dataclass
class LatchPorts:
    """Where the latch's d, q and clk are, in the latch's own coordinates."""

    width: float
    d: tuple[float, float]
    q: tuple[float, float]
    clk: tuple[float, float]
    clk_via_x: float


def latch_frame(params: Latch) -> Frame:
    return Frame(params.n_width, params.p_width, levels=3)


def latch_width(params: Latch) -> float:
    return up(SIDE + END + 6 * PITCH + END + SIDE, 0.01)


def draw_latch(pen: Pen, params: Latch) -> LatchPorts:
    """One latch between x = 0 and its width, rails included."""
    frame = latch_frame(params)
    width = latch_width(params)
    low, middle, high = frame.pads
    first = round(SIDE + END, 4)

    # Place the clock inverter, the input and feedback clocked inverters, and the output inverter
    n = strip(pen, frame, "n", first, PITCH, ["clkb", "vss", None, "x", None, "vss", "q"], params.n_width)
    p = strip(pen, frame, "p", first, PITCH, ["clkb", "vdd", None, "x", None, "vdd", "q"], params.p_width)
    g = n.gates
    c = n.columns

    # Run the shared gates across the channel. Gate 2 takes clkb on the nfet and clk on the pfet,
    # gate 3 the other way round, and one poly zigzag joins the two clkb gates.
    for index in (0, 1, 4, 5):
        poly(pen, g[index], n.top, p.bottom)
    poly(pen, g[2], n.top, middle + LENGTH / 2)
    pen.box("poly", g[2] - LENGTH / 2, middle - LENGTH / 2, g[3] + LENGTH / 2, middle + LENGTH / 2)
    poly(pen, g[3], middle - LENGTH / 2, p.bottom)
    poly(pen, g[2], high, p.bottom)
    poly(pen, g[3], n.top, low)

    # Contact the gates
    gate_pad(pen, g[0], high, metal=True)
    gate_pad(pen, g[1], low, metal=True)
    gate_pad(pen, g[2], low)
    gate_pad(pen, g[2], high, metal=True)
    gate_pad(pen, g[3], low, metal=True)
    gate_pad(pen, g[4], low)
    gate_pad(pen, g[5], middle)
    channel_npc(pen, frame, width)

    # Join clkb, x and q across the channel and take each to its gates on li
    for x in (c[0], c[3], c[6]):
        join(pen, n, p, x)
    pen.wire("li", [(c[0], middle), (g[2], middle), (g[2], low)], LI_WIRE)
    pen.wire("li", [(c[3], middle), (g[5], middle)], LI_WIRE)
    pen.wire("li", [(g[4], low), (c[6], low)], LI_WIRE)

    # Take clk from its pfet gates on the top row down to its nfet gate on the bottom row, on met1 as
    # tall as the mcon pads so that no notch is left beside them
    pen.wire("met1", [(g[0], high), (c[3], high), (c[3], low), (g[3], low)], MCON_PAD[1])

    # Bring d down over the n diffusion and pick up q
    pen.wire("met1", [(g[1], low), (g[1], PIN_LOW)], WIRE)
    q_y = pick_up(pen, n, c[6])
    pen.wire("met1", [(c[6], q_y), (c[6], PIN_LOW)], WIRE)

    # Draw the implants, the well and the rails
    wells(pen, frame, width, n.bottom, p.top)
    rail(pen, "ptap", 0.0, width)
    rail(pen, "ntap", frame.height, width)
    return LatchPorts(width=width, d=(g[1], PIN_LOW), q=(c[6], PIN_LOW), clk=(g[0], high), clk_via_x=c[1])


def build_latch(name: str, params: Latch) -> tuple[db.Layout, db.Cell]:
    layout, canvas = new_layout(name)
    pen = Pen(canvas)
    ports = draw_latch(pen, params)
    frame = latch_frame(params)
    pen.pin("met1", "d", *ports.d, WIRE, WIRE)
    pen.pin("met1", "q", *ports.q, WIRE, WIRE)
    pen.pin("met1", "clk", *ports.clk, WIRE, WIRE)
    label_rails(pen, ports.width, frame.height)
    return layout, canvas.cell


def label_rails(pen: Pen, width: float, vdd_y: float, vss_y: float = 0.0) -> None:
    pen.pin("met1", "vss", tech.snap(width / 2), vss_y, 0.3, RAIL)
    pen.pin("met1", "vdd", tech.snap(width / 2), vdd_y, 0.3, RAIL)


def build_input_latches(name: str, params: InputLatches) -> tuple[db.Layout, db.Cell]:
    """Twelve latches side by side on shared rails, clk on one met2 line over all of them."""
    layout, canvas = new_layout(name)
    frame = latch_frame(params.latch)
    width = latch_width(params.latch)
    for index, (data, out) in enumerate(zip(params.inputs, params.outputs)):
        pen = Pen(canvas, x=round(index * width, 4))
        ports = draw_latch(pen, params.latch)
        via(pen, ports.clk_via_x, ports.clk[1], along_y=False)
        pen.pin("met1", data, *ports.d, WIRE, WIRE)
        pen.pin("met1", out, *ports.q, WIRE, WIRE)

    # Run clk along the top gate contact row
    total = round(len(params.inputs) * width, 4)
    top = Pen(canvas)
    clk_y = frame.pads[-1]
    top.box("met2", 0, clk_y - VIA_SHORT / 2, total, clk_y + VIA_SHORT / 2)
    top.pin("met2", "clk", tech.snap(total / 2), clk_y, 0.3, VIA_SHORT)
    label_rails(top, total, frame.height)
    return layout, canvas.cell


# NAND and driver rows

@dataclass
class Gate:
    """A NAND of inputs (the last nearest the output) and an inverting driver of some fingers."""

    inputs: int
    nand_n: float
    nand_p: float
    driver_n: float
    driver_p: float
    fingers: int
    nand_pitch: float = PITCH


@dataclass
class GateRow:
    """The strips of a drawn NAND and driver, the driver's output columns and the row's right end."""

    nand_n: Strip
    nand_p: Strip
    driver_n: Strip
    driver_p: Strip
    output_columns: list
    right: float


def nand_nets(inputs: int) -> tuple[list, list]:
    """Column nets of a NAND: the nfets in series from vss, the pfets in parallel, output at the right."""
    n_nets = ["vss"] + [None] * (inputs - 1) + ["nand"]
    p_nets = ["nand" if (inputs - index) % 2 == 0 else "vdd" for index in range(inputs + 1)]
    return n_nets, p_nets


def driver_nets(fingers: int, supply: str) -> list:
    return [supply if index % 2 == 0 else "out" for index in range(fingers + 1)]


def draw_gate_row(pen: Pen, frame: Frame, gate: Gate, first: float) -> GateRow:
    """The NAND from first, then the driver. The caller contacts the NAND's gates. The NAND's output
    reaches the driver's gates on li, and each driver output column is joined across the channel."""
    pad_y = frame.pads[0]
    n_nets, p_nets = nand_nets(gate.inputs)
    nand_n = strip(pen, frame, "n", first, gate.nand_pitch, n_nets, gate.nand_n)
    nand_p = strip(pen, frame, "p", first, gate.nand_pitch, p_nets, gate.nand_p)
    for x in nand_n.gates:
        poly(pen, x, nand_n.top, nand_p.bottom)

    # Join the NAND's output columns over the p diffusion and across the channel
    output = nand_n.columns[-1]
    join(pen, nand_n, nand_p, output)
    p_outputs = nand_p.x("nand")
    if len(p_outputs) > 1:
        y = None
        for x in p_outputs:
            y = pick_up(pen, nand_p, x, tech.snap((nand_p.bottom + nand_p.top) / 2))
        pen.wire("met1", [(p_outputs[0], y), (p_outputs[-1], y)], WIRE)

    # Place the driver, its gates joined by a poly bar in the channel
    start = round(output + STRIP_GAP, 4)
    driver_n = strip(pen, frame, "n", start, PITCH, driver_nets(gate.fingers, "vss"), gate.driver_n)
    driver_p = strip(pen, frame, "p", start, PITCH, driver_nets(gate.fingers, "vdd"), gate.driver_p)
    for x in driver_n.gates:
        poly(pen, x, driver_n.top, driver_p.bottom)
    pen.box("poly", driver_n.gates[0] - LENGTH / 2, pad_y - LENGTH / 2, driver_n.gates[-1] + LENGTH / 2,
            pad_y + LENGTH / 2)
    gate_pad(pen, driver_n.gates[0], pad_y)
    pen.wire("li", [(output, pad_y), (driver_n.gates[0], pad_y)], LI_WIRE)

    outputs = driver_n.x("out")
    for x in outputs:
        join(pen, driver_n, driver_p, x)
    return GateRow(nand_n, nand_p, driver_n, driver_p, outputs, max(driver_n.right, driver_p.right))


def join_outputs(pen: Pen, row: GateRow) -> float:
    """Join the driver's output columns on met1 at their first n contact; returns the height."""
    y = None
    for x in row.output_columns:
        y = pick_up(pen, row.driver_n, x)
    if len(row.output_columns) > 1:
        pen.wire("met1", [(row.output_columns[0], y), (row.output_columns[-1], y)], WIRE)
    return y


# Write enable

def build_write_enable(name: str, params: WriteEnable) -> tuple[db.Layout, db.Cell]:
    layout, canvas = new_layout(name)
    pen = Pen(canvas)
    gate = Gate(2, params.nand_n_width, params.nand_p_width, params.driver_n_width, params.driver_p_width,
                params.driver_fingers)
    frame = Frame(max(gate.nand_n, gate.driver_n), max(gate.nand_p, gate.driver_p))
    row = draw_gate_row(pen, frame, gate, round(SIDE + END, 4))
    width = up(row.right + SIDE, 0.01)

    # Bring both inputs down over the NAND's n diffusion
    pad_y = frame.pads[0]
    for x, net in zip(row.nand_n.gates, ("we_q", "clk")):
        gate_pad(pen, x, pad_y, metal=True)
        pen.wire("met1", [(x, pad_y), (x, PIN_LOW)], WIRE)
        pen.pin("met1", net, x, PIN_LOW, WIRE, WIRE)
    channel_npc(pen, frame, width)

    # Join the outputs and pin wen over the driver
    y = join_outputs(pen, row)
    x = row.output_columns[0]
    pen.wire("met1", [(x, y), (x, PIN_LOW)], WIRE)
    pen.pin("met1", "wen", x, PIN_LOW, WIRE, WIRE)

    # Draw the implants, the well and the rails
    wells(pen, frame, width, min(row.nand_n.bottom, row.driver_n.bottom), max(row.nand_p.top, row.driver_p.top))
    rail(pen, "ptap", 0.0, width)
    rail(pen, "ntap", frame.height, width)
    label_rails(pen, width, frame.height)
    return layout, canvas.cell


# Delay chain

def build_delay_chain(name: str, params: DelayChain) -> tuple[db.Layout, db.Cell]:
    """Inverters from left to right, each stage's gates on a poly bar in the channel and its input
    on li from the previous stage's last output column."""
    layout, canvas = new_layout(name)
    pen = Pen(canvas)
    frame = Frame(params.n_width, params.p_width)
    pad_y = frame.pads[0]
    first = round(SIDE + END, 4)
    previous = None
    stages = []
    for fingers in params.fingers:
        n = strip(pen, frame, "n", first, PITCH, driver_nets(fingers, "vss"), params.n_width)
        p = strip(pen, frame, "p", first, PITCH, driver_nets(fingers, "vdd"), params.p_width)
        for x in n.gates:
            poly(pen, x, n.top, p.bottom)
        if fingers > 1:
            pen.box("poly", n.gates[0] - LENGTH / 2, pad_y - LENGTH / 2, n.gates[-1] + LENGTH / 2,
                    pad_y + LENGTH / 2)
        gate_pad(pen, n.gates[0], pad_y, metal=previous is None)
        if previous is not None:
            pen.wire("li", [(previous, pad_y), (n.gates[0], pad_y)], LI_WIRE)
        outputs = n.x("out")
        for x in outputs:
            join(pen, n, p, x)
        previous = outputs[-1]
        stages.append((n, p, outputs))
        first = round(n.columns[-1] + STRIP_GAP, 4)
    width = up(stages[-1][0].right + SIDE, 0.01)
    channel_npc(pen, frame, width)

    # Bring clk down to the first stage's gate contact
    first_gate = stages[0][0].gates[0]
    pen.wire("met1", [(first_gate, pad_y), (first_gate, PIN_LOW)], WIRE)
    pen.pin("met1", "clk", first_gate, PIN_LOW, WIRE, WIRE)

    # Join each stage's outputs over the p diffusion, and pin sense on the last stage's
    y = tech.snap((frame.p_bottom + frame.p_top) / 2)
    for index, (n, p, outputs) in enumerate(stages):
        if len(outputs) > 1 or index == len(stages) - 1:
            for x in outputs:
                pick_up(pen, p, x, y)
            pen.wire("met1", [(outputs[0], y), (outputs[-1], y)], WIRE)
    outputs = stages[-1][2]
    pen.wire("met1", [(outputs[0], y - 0.1), (outputs[0], y + 0.1)], WIRE)
    pen.pin("met1", "sense", outputs[0], y, WIRE, WIRE)

    # Draw the implants, the well and the rails
    wells(pen, frame, width, frame.n_top - params.n_width, frame.p_top)
    rail(pen, "ptap", 0.0, width)
    rail(pen, "ntap", frame.height, width)
    label_rails(pen, width, frame.height)
    return layout, canvas.cell


# Decoder

@dataclass(frozen=True)
class DecoderPlan:
    """Where the decoder's parts lie across a row, in um from its left edge."""

    vss_strap: float
    vdd_strap: float
    inverter: float
    nand: float
    tracks: dict
    width: float


VSS_STRAP = 0.35
VDD_STRAP = 0.85
STRAP_WIDTH = 0.3
# Heights of the complement inverters' input and output lines above the row's vss rail
INVERTER_INPUT_Y = 0.47
INVERTER_OUTPUT_Y = 0.9


# Least n height of a decoder row, which keeps the NAND inputs' via pads on the gate contact row
# clear of the complement inverter's output line
DECODER_N_HEIGHT = round(INVERTER_OUTPUT_Y + VIA_SHORT / 2 + R("m1.2") + VIA_LONG / 2 - PAD_OVER_N - RAIL_CLEAR, 4)


def decoder_frame(params: Decoder) -> Frame:
    return Frame(max(params.nand_n_width, params.driver_n_width, params.inverter_n_width, DECODER_N_HEIGHT),
                 max(params.nand_p_width, params.driver_p_width, params.inverter_p_width), pitch=ROW_PITCH)


def decoder_gate(params: Decoder) -> Gate:
    return Gate(ADDRESS_BITS + 1, params.nand_n_width, params.nand_p_width, params.driver_n_width,
                params.driver_p_width, params.driver_fingers, nand_pitch=TRACK_PITCH)


def decoder_plan(params: Decoder) -> DecoderPlan:
    inverter = round(VDD_STRAP + STRAP_WIDTH / 2 + 0.3 + END, 4)
    nand = round(inverter + TRACK_PITCH + STRIP_GAP, 4)
    tracks = {}
    for bit in range(ADDRESS_BITS + 1):
        gate = nand + (bit + 0.5) * TRACK_PITCH
        if bit < ADDRESS_BITS:
            tracks[f"a{bit}"] = round(gate - TRACK_OFFSET, 4)
            tracks[f"a{bit}_b"] = round(gate + TRACK_OFFSET, 4)
        else:
            tracks["clk"] = round(gate - TRACK_OFFSET, 4)
    driver_first = nand + (ADDRESS_BITS + 1) * TRACK_PITCH + STRIP_GAP
    driver_right = driver_first + params.driver_fingers * PITCH + END
    return DecoderPlan(VSS_STRAP, VDD_STRAP, inverter, nand, tracks, up(driver_right + SIDE, 0.01))


def draw_decoder_row(canvas: Canvas, params: Decoder, row: int) -> float:
    """Row row of the decoder, mirrored when odd as the bitcell tile's rows are; returns the x where
    its vss rail's met1 must stop, short of the wordline."""
    frame = decoder_frame(params)
    plan = decoder_plan(params)
    flip = row % 2 == 1
    pen = Pen(canvas, 0.0, round((row + 1) * ROW_PITCH if flip else row * ROW_PITCH, 4), flip)
    pad_y = frame.pads[0]
    gate = decoder_gate(params)
    drawn = draw_gate_row(pen, frame, gate, plan.nand)

    # Take each NAND input to its address line, true where the row's address bit is 1
    for bit, x in enumerate(drawn.nand_n.gates):
        gate_pad(pen, x, pad_y, metal=True)
        track = "clk" if bit == ADDRESS_BITS else f"a{bit}" if (row >> bit) & 1 else f"a{bit}_b"
        track_x = plan.tracks[track]
        pen.wire("met1", [(x, pad_y), (track_x, pad_y)], WIRE)
        via(pen, track_x, pad_y)

    # Drive the wordline out at the bitcell's wla height from the driver's last output column, so
    # that it passes no other output's mcon
    y = join_outputs(pen, drawn)
    x = drawn.output_columns[-1]
    pen.wire("met1", [(x, y), (x, WORDLINE_Y), (plan.width - WIRE / 2, WORDLINE_Y)], WIRE)
    pen.pin("met1", f"wl_{row}", round(plan.width - 0.15, 4), WORDLINE_Y, 0.3, WIRE)

    # Add one complement inverter in each of the first rows, from its address line to the complement's
    if row < ADDRESS_BITS:
        n = strip(pen, frame, "n", plan.inverter, TRACK_PITCH, ["vss", "out"], params.inverter_n_width)
        p = strip(pen, frame, "p", plan.inverter, TRACK_PITCH, ["vdd", "out"], params.inverter_p_width)
        x_gate, x_out = n.gates[0], n.columns[1]
        poly(pen, x_gate, n.top, p.bottom)
        gate_pad(pen, x_gate, pad_y, metal=True)
        join(pen, n, p, x_out)
        pen.wire("met1", [(x_gate, pad_y), (x_gate, INVERTER_INPUT_Y), (plan.tracks[f"a{row}"], INVERTER_INPUT_Y)],
                 WIRE)
        via(pen, plan.tracks[f"a{row}"], INVERTER_INPUT_Y, along_y=False)
        pick_up(pen, n, x_out, INVERTER_OUTPUT_Y)
        pen.wire("met1", [(x_out, INVERTER_OUTPUT_Y), (plan.tracks[f"a{row}_b"], INVERTER_OUTPUT_Y)], WIRE)
        via(pen, plan.tracks[f"a{row}_b"], INVERTER_OUTPUT_Y, along_y=False)

    # Draw the implants and the well of the row, which meet those of the rows beside it
    low = min(drawn.nand_n.bottom, drawn.driver_n.bottom, frame.n_top - params.inverter_n_width)
    high = max(drawn.nand_p.top, drawn.driver_p.top, frame.p_bottom + params.inverter_p_width)
    wells(pen, frame, plan.width, low, high, top_rail=False)
    channel_npc(pen, frame, plan.width)
    return round(x - WIRE / 2 - R("m1.2") - 0.05, 4)


def build_decoder(name: str, params: Decoder) -> tuple[db.Layout, db.Cell]:
    """Eight rows at the bitcell pitch, row 0 from y = 0, so each wl_i leaves the right edge at the
    height of wla_i in the tile.

    The pitch is the decoder's own, and the tests hold it to the tile's. The build does not
    refuse a moved bitcell, because a fault that resizes the bitcell must still build.
    """
    layout, canvas = new_layout(name)
    plan = decoder_plan(params)

    # Draw the rows, which all end their vss met1 at the same place
    stop = None
    for row in range(ROWS):
        stop = draw_decoder_row(canvas, params, row)

    # Draw the rails, vss on even row edges and vdd on odd ones. The vss met1 stops short of
    # the wordlines, which leave the cell on either side of it.
    pen = Pen(canvas)
    height = round(ROWS * ROW_PITCH, 4)
    for edge in range(ROWS + 1):
        y = round(edge * ROW_PITCH, 4)
        if edge % 2 == 0:
            rail(pen, "ptap", y, plan.width, metal=(0.0, stop))
            via(pen, plan.vss_strap, y, along_y=False)
        else:
            rail(pen, "ntap", y, plan.width)
            via(pen, plan.vdd_strap, y, along_y=False)
    for x in (plan.vss_strap, plan.vdd_strap):
        pen.box("met2", x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, height)

    # Run the address, complement and clk lines over every row
    for x in plan.tracks.values():
        pen.box("met2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, height)
    pin_y = tech.snap(ROW_PITCH / 2)
    for bit in range(ADDRESS_BITS):
        pen.pin("met2", f"addr_q_{bit}", plan.tracks[f"a{bit}"], pin_y, TRACK_WIDTH, 0.3)
    pen.pin("met2", "clk", plan.tracks["clk"], pin_y, TRACK_WIDTH, 0.3)
    label_rails(pen, 0.6, ROW_PITCH, 0.0)
    return layout, canvas.cell


def new_layout(name: str) -> tuple[db.Layout, Canvas]:
    layout = db.Layout()
    layout.dbu = devices.DBU
    return layout, Canvas(layout, name)


BUILDERS = {
    Latch: build_latch,
    InputLatches: build_input_latches,
    Decoder: build_decoder,
    WriteEnable: build_write_enable,
    DelayChain: build_delay_chain,
}


def build(name: str, params) -> tuple[db.Layout, db.Cell]:
    if type(params) not in BUILDERS:
        raise ValueError(f"periphery: no port logic layout for {name!r}")
    return BUILDERS[type(params)](name, params)
