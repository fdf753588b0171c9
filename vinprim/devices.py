"""SKY130 device layer"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from vinprim import tech

DBU = 0.001
KINDS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")


def nm(value: float) -> int:
    return int(round(value / DBU))


def _check_kit(kit: str) -> None:
    if kit != tech.KIT:
        raise ValueError(f"kit: {kit!r} is not supported, only {tech.KIT!r}")


def _check_grid(name: str, value: float) -> None:
    if not tech.on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {tech.GRID} um grid")


def _check_min(name: str, value: float, least: float, rule_name: str) -> None:
    if value < least - 1e-9:
        raise ValueError(f"{name}: {value} um is below {least} um ({rule_name})")


def _even(value: float) -> float:
    """Round a size up to two grid steps, so a centred box stays on the grid."""
    return round(math.ceil(value / (2 * tech.GRID) - 1e-6) * 2 * tech.GRID, 4)


def _down(value: float) -> float:
    return math.floor(value / tech.GRID + 1e-6) * tech.GRID


R = tech.rule


class Canvas:
    """A cell with drawing helpers in um."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def index(self, name: str) -> int:
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name: str, left: float, bottom: float, right: float, top: float) -> db.Box:
        shape = db.Box(nm(min(left, right)), nm(min(bottom, top)), nm(max(left, right)), nm(max(bottom, top)))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def centered(self, name: str, x: float, y: float, width: float, height: float) -> db.Box:
        return self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, name: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, child: db.Cell, x: float = 0.0, y: float = 0.0, flip: bool = False) -> db.CellInstArray:
        """Place a cell, mirrored about the x axis if asked."""
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, nm(x), nm(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))


# Contact arrays

def cut_positions(start: float, stop: float, size: float, space: float) -> list[float]:
    """Centres of as many cuts as fit between start and stop, centred."""
    length = stop - start
    if length < size - 1e-9:
        return []
    count = int(math.floor((length - size) / (size + space) + 1e-6)) + 1
    span = count * size + (count - 1) * space
    first = _down(start + (length - span) / 2) + size / 2
    return [round(first + i * (size + space), 4) for i in range(count)]


# Each level: cut, its size, lower and upper layers, their
# all-round and one-direction enclosures, and the upper layer's least area
LEVELS = {
    "li": ("mcon", "ct.1", "li", (0.0, "li.5"), "met1", ("m1.4", "m1.5"), "m1.6"),
    "met1": ("via", "via.1a", "met1", ("via.4a", "via.5a"), "met2", ("m2.4", "m2.5"), "m2.6"),
    "met2": ("via2", "via2.1a", "met2", ("via2.4", "via2.5"), "met3", ("m3.4", "m3.4"), "m3.6"),
}
METALS = ["li", "met1", "met2", "met3"]


def _value(name_or_value) -> float:
    return name_or_value if isinstance(name_or_value, float) else R(name_or_value)


def via_stack(canvas: Canvas, x: float, y: float, bottom: str, top: str) -> None:
    """Cuts at (x, y) from li, met1 or met2 up to met1, met2 or met3, each pad meeting its area rule."""
    if bottom not in METALS or top not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise ValueError(f"bottom, top: no via stack from {bottom!r} to {top!r}")
    for lower_name in METALS[METALS.index(bottom):METALS.index(top)]:
        cut, size_rule, lower, lower_enc, upper, upper_enc, area_rule = LEVELS[lower_name]
        size = R(size_rule)
        canvas.centered(cut, x, y, size, size)
        canvas.centered(lower, x, y, size + 2 * _value(lower_enc[0]), size + 2 * _value(lower_enc[1]))
        width = size + 2 * _value(upper_enc[0])
        height = max(size + 2 * _value(upper_enc[1]), R(area_rule) / width)
        canvas.centered(upper, x, y, width, _even(height))


# Finger rows

@dataclass
class Row:
    """Where a finger row's terminals lie, in the row's own coordinates."""

    cell: db.Cell
    kind: str
    finger_width: float
    length: float
    pitch: float
    columns: list[float]
    fingers: list[float]
    diffusion_nets: list[str]
    gate_nets: list[str]
    width: float
    pad_top: float
    gate_pad_y: float
    tied: list = field(default_factory=list)


def check_mos(kind: str, finger_width: float, length: float, fingers: int, kit: str = tech.KIT) -> None:
    """Raise ValueError, naming the argument, for a transistor the rules do not allow."""
    _check_kit(kit)
    if kind not in KINDS:
        raise ValueError(f"kind: unknown device {kind!r}, expected one of {', '.join(KINDS)}")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers: {fingers!r} must be a whole number of at least 1")
    _check_grid("finger_width", finger_width)
    _check_grid("length", length)
    _check_min("finger_width", finger_width, R("difftap.2"), "difftap.2")
    _check_min("length", length, R("poly.1a"), "poly.1a")


GATE_PAD_OFFSET = 0.30


def finger_pitch(length: float) -> float:
    """Gate pitch that leaves room for a contact column and for side-by-side gate pads."""
    contacted = length + R("licon.1") + 2 * R("licon.11")
    pad = max(length, R("licon.1") + 2 * R("licon.8"))
    return tech.snap(max(contacted, pad + R("poly.2")))


def finger_row(layout: db.Layout, name: str, kind: str, finger_width: float, length: float,
               diffusion_nets: list[str], gate_nets: list[str], kit: str = tech.KIT) -> Row:
    """One diffusion strip with vertical gate fingers.

    Each source or drain column has licon, li, mcon and a met1 strip that
    ends at the diffusion's top edge, so the caller can run it down to its
    met2 track. Each gate has its own contacted pad above the diffusion with
    a met1 landing that the caller runs up to its gate track.
    """
    fingers = len(gate_nets)
    check_mos(kind, finger_width, length, fingers, kit)
    if len(diffusion_nets) != fingers + 1:
        raise ValueError(f"diffusion_nets: {len(diffusion_nets)} nets for {fingers} fingers, expected {fingers + 1}")

    canvas = Canvas(layout, name)
    pitch = finger_pitch(length)
    contact = R("licon.1")
    end = R("licon.5c")
    columns = [tech.snap(end + contact / 2 + i * pitch) for i in range(fingers + 1)]
    centres = [tech.snap(c + pitch / 2) for c in columns[:-1]]
    right = tech.snap(columns[-1] + contact / 2 + end)
    top = finger_width

    # Diffusion and implants
    canvas.box("diff", 0, 0, right, top)
    if kind.startswith("nfet"):
        enclosure = R("nsd.5a")
        canvas.box("nsdm", -enclosure, -enclosure, right + enclosure, top + enclosure)
        if kind == "nfet_01v8_lvt":
            # Cover the whole diffusion, so every gate is enclosed by lvtn.4b
            lvtn = R("lvtn.4b")
            canvas.box("lvtn", -lvtn, -lvtn, right + lvtn, top + lvtn)
    else:
        enclosure = R("psd.5a")
        canvas.box("psdm", -enclosure, -enclosure, right + enclosure, top + enclosure)
        well = R("difftap.8")
        canvas.box("nwell", -well, -well, right + well, top + well)

    # Source and drain columns
    margin = R("licon.5c")
    licons = cut_positions(margin, top - margin, contact, R("licon.2"))
    li_bottom = licons[0] - contact / 2 - R("li.5")
    li_top = licons[-1] + contact / 2 + R("li.5")
    mcons = cut_positions(li_bottom, li_top, R("ct.1"), R("ct.2"))
    strip = R("via.1a") + 2 * R("via.4a")
    for x in columns:
        for y in licons:
            canvas.centered("licon", x, y, contact, contact)
        canvas.box("li", x - contact / 2, li_bottom, x + contact / 2, li_top)
        for y in mcons:
            canvas.centered("mcon", x, y, R("ct.1"), R("ct.1"))
        canvas.box("met1", x - strip / 2, min(0.0, mcons[0] - R("ct.1") / 2 - R("m1.5")),
                   x + strip / 2, max(top, mcons[-1] + R("ct.1") / 2 + R("m1.5")))

    # Gate fingers and pads, far enough out that the pads' li and met1 clear
    # the source and drain strips (0.30 um, more than licon.14 asks)
    pad_licon_bottom = top + max(R("licon.14"), GATE_PAD_OFFSET)
    pad_y = pad_licon_bottom + contact / 2
    pad_width = max(length, contact + 2 * R("licon.8"))
    pad_height = contact + 2 * R("licon.8a")
    pad_bottom = pad_y - R("ct.1") / 2 - R("m1.5")
    pad_height_met1 = tech.snap(R("m1.6") / strip + tech.GRID)
    for x in centres:
        canvas.box("poly", x - length / 2, -R("poly.8"), x + length / 2, pad_y)
        canvas.centered("poly", x, pad_y, pad_width, pad_height)
        canvas.centered("licon", x, pad_y, contact, contact)
        canvas.centered("li", x, pad_y, R("li.1"), contact + 2 * R("li.5"))
        canvas.centered("mcon", x, pad_y, R("ct.1"), R("ct.1"))
        canvas.box("met1", x - strip / 2, pad_bottom, x + strip / 2, pad_bottom + pad_height_met1)
    # Tie an end dummy's gate to the column beside it on its own net, so the
    # dummy has one net on every terminal and LVS drops it
    tied = []
    for index, column in ((0, 0), (fingers - 1, fingers)):
        if gate_nets[index] == diffusion_nets[column] and index not in tied:
            x_gate, x_column = centres[index], columns[column]
            canvas.box("met1", x_column - strip / 2, top - 0.1, x_column + strip / 2, pad_bottom + pad_height_met1)
            canvas.box("met1", min(x_gate, x_column) - strip / 2, pad_bottom, max(x_gate, x_column) + strip / 2,
                       pad_bottom + pad_height_met1)
            tied.append(index)
    npc = R("licon.15")
    canvas.box("npc", centres[0] - contact / 2 - npc, pad_licon_bottom - npc,
               centres[-1] + contact / 2 + npc, pad_licon_bottom + contact + npc)

    row = Row(cell=canvas.cell, kind=kind, finger_width=finger_width, length=length, pitch=pitch,
              columns=columns, fingers=centres, diffusion_nets=list(diffusion_nets),
              gate_nets=list(gate_nets), width=right,
              pad_top=pad_y + pad_height / 2, gate_pad_y=pad_y, tied=tied)
    return row


def mos(layout: db.Layout, name: str, kind: str, finger_width: float, length: float, fingers: int,
        kit: str = tech.KIT) -> Row:
    """A plain transistor: sources and drains alternate, every gate on one net."""
    check_mos(kind, finger_width, length, fingers, kit)
    diffusion = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    return finger_row(layout, name, kind, finger_width, length, diffusion, ["g"] * fingers, kit)


# Taps and guard rings

def check_ring(kind: str, inner_width: float, inner_height: float, kit: str = tech.KIT) -> None:
    _check_kit(kit)
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind: unknown ring {kind!r}, expected 'ptap' or 'ntap'")
    for name, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        _check_grid(name, value)
        _check_min(name, value, R("nwell.1") if kind == "ntap" else R("difftap.3"), "ring opening")


RING_TAP = 0.34

# Cuts on a ring's sides keep this far from the corners, so they clear the
# cuts of the crossing side
CORNER_CLEARANCE = 0.2


def tap_strip(canvas: Canvas, kind: str, left: float, bottom: float, right: float, top: float,
              clearance: float = 0.0) -> None:
    """A contacted tap rectangle with li and met1 over it, cut along its long side."""
    canvas.box("tap", left, bottom, right, top)
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = R("psd.5a") if kind == "ptap" else R("nsd.5a")
    canvas.box(implant, left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
    canvas.box("li", left, bottom, right, top)
    canvas.box("met1", left, bottom, right, top)
    contact = R("licon.1")
    horizontal = (right - left) >= (top - bottom)
    margin = max(R("licon.7"), clearance)
    if horizontal:
        centre = round((bottom + top) / 2, 4)
        for x in cut_positions(left + margin, right - margin, contact, R("licon.2")):
            canvas.centered("licon", x, centre, contact, contact)
        for x in cut_positions(left + margin, right - margin, R("ct.1"), R("ct.2")):
            canvas.centered("mcon", x, centre, R("ct.1"), R("ct.1"))
    else:
        centre = round((left + right) / 2, 4)
        for y in cut_positions(bottom + margin, top - margin, contact, R("licon.2")):
            canvas.centered("licon", centre, y, contact, contact)
        for y in cut_positions(bottom + margin, top - margin, R("ct.1"), R("ct.2")):
            canvas.centered("mcon", centre, y, R("ct.1"), R("ct.1"))


def guard_ring(layout: db.Layout, name: str, kind: str, inner_width: float, inner_height: float,
               kit: str = tech.KIT) -> Canvas:
    """A closed, contacted tap ring around an opening whose lower left corner is the origin.

    A p-tap ring belongs on vss. An n-tap ring sits in an n-well that also
    covers the opening, and belongs on vdd.
    """
    check_ring(kind, inner_width, inner_height, kit)
    canvas = Canvas(layout, name)
    t = RING_TAP
    w, h = inner_width, inner_height
    tap_strip(canvas, kind, -t, -t, w + t, 0)
    tap_strip(canvas, kind, -t, h, w + t, h + t)
    tap_strip(canvas, kind, -t, 0, 0, h, CORNER_CLEARANCE)
    tap_strip(canvas, kind, w, 0, w + t, h, CORNER_CLEARANCE)
    if kind == "ntap":
        well = R("difftap.10")
        canvas.box("nwell", -t - well, -t - well, w + t + well, h + t + well)
    return canvas


# Precision poly resistor

@dataclass
class ResistorSegment:
    cell: db.Cell
    width: float
    length: float
    head: float
    pitch_height: float


def check_resistor(width: float, length: float, kit: str = tech.KIT) -> None:
    _check_kit(kit)
    _check_grid("length", length)
    if not any(abs(width - w) < 1e-9 for w in tech.RES_HIGH_PO_WIDTHS):
        raise ValueError(f"width: {width} um is not a res_high_po width ({', '.join(map(str, tech.RES_HIGH_PO_WIDTHS))})")
    _check_min("length", length, 0.5, "res_high_po model range")


def resistor_head() -> float:
    """Length of a res_high_po head past the body: its contact slot and the poly around it."""
    return R("licon.1c") + R("licon.8a")


def res_high_po(layout: db.Layout, name: str, width: float, length: float, kit: str = tech.KIT,
                markers: bool = True) -> ResistorSegment:
    """One res_high_po segment, body centred on the origin and running along y.

    An array draws its segments without markers and covers them with one
    psdm, npc and rpm of its own, so neighbouring segments share them.
    """
    check_resistor(width, length, kit)
    canvas = Canvas(layout, name)
    half = width / 2
    body = length / 2
    slot_width = R("licon.1b")
    slot_length = R("licon.1c")
    head = resistor_head()
    canvas.box("poly", -half, -body - head, half, body + head)
    canvas.box("poly_res", -half, -body, half, body)

    # Contact slots, li and met1 in each head
    slots = cut_positions(-half + R("licon.8"), half - R("licon.8"), slot_width, R("licon.2"))
    for sign in (1, -1):
        near, far = sign * body, sign * (body + slot_length)
        for x in slots:
            canvas.box("licon", x - slot_width / 2, near, x + slot_width / 2, far)
        low, high = sorted((near - sign * R("li.5"), sign * (body + head)))
        canvas.box("li", -half, low, half, high)
        canvas.box("met1", -half, low, half, high)
        for x in cut_positions(-half + R("m1.4"), half - R("m1.4"), R("ct.1"), R("ct.2")):
            for y in cut_positions(low + R("m1.5"), high - R("m1.5"), R("ct.1"), R("ct.2")):
                canvas.centered("mcon", x, y, R("ct.1"), R("ct.1"))
    if markers:
        resistor_markers(canvas, -half, -body - head, half, body + head)
    return ResistorSegment(cell=canvas.cell, width=width, length=length, head=head,
                           pitch_height=length + 2 * head)


def resistor_markers(canvas: Canvas, left: float, bottom: float, right: float, top: float) -> None:
    """psdm, npc and rpm around a group of segments whose poly spans the given box."""
    psd = R("psd.res")
    npc = R("npc.res")
    rpm = R("rpm.3")
    canvas.box("psdm", left - psd, bottom - psd, right + psd, top + psd)
    canvas.box("npc", left - npc, bottom - npc, right + npc, top + npc)
    canvas.box("rpm", left - rpm, bottom - rpm, right + rpm, top + rpm)
