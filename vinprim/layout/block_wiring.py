"""Wiring helpers of the register file blocks"""

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout import comparator

R = tech.rule

# Met3 of the bitline routes and their shields, as wide as the comparator's risers
WIDE = 0.4

# Via2 and its met2 pad, long in y
VIA2 = R("via2.1a")
VIA2_PAD = (round(VIA2 + 2 * R("via2.4"), 4), round(VIA2 + 2 * R("via2.5"), 4))

# Via1 pads, as the periphery draws them
VIA1_ACROSS = round(R("via.1a") + 2 * R("via.4a"), 4)
VIA1_ALONG = round(R("via.1a") + 2 * R("via.5a"), 4)

# Via3 with its met3 and met4 pads, square
VIA3 = R("via3.1a")
VIA3_PAD = round(VIA3 + 2 * max(R("via3.5"), R("m4.3")), 4)


class Pen:
    """Draws into the top cell through a transformation, so port B is port A turned half a turn."""

    def __init__(self, canvas: Canvas, trans: db.DTrans):
        self.canvas = canvas
        self.trans = trans

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> db.DBox:
        box = self.trans * db.DBox(left, bottom, right, top)
        self.canvas.box(layer, box.left, box.bottom, box.right, box.top)
        return box

    def centered(self, layer: str, x: float, y: float, width: float, height: float) -> db.DBox:
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, cell: db.Cell, trans: db.DTrans) -> None:
        whole = self.trans * trans
        self.canvas.cell.insert(db.CellInstArray(cell.cell_index(), whole.to_itype(devices.DBU)))

    def pin(self, layer: str, net: str, x: float, y: float, width: float, height: float) -> None:
        """A pin box and label in the top cell over metal that a child or this cell draws."""
        box = self.centered(f"{layer}_pin", x, y, width, height)
        self.canvas.label(f"{layer}_label", net, box.center().x, box.center().y)


def labels_of(layout: db.Layout, cell: db.Cell) -> dict[str, tuple[str, float, float]]:
    """A cell's own labels: {text: (metal, x, y)}."""
    found = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.layer(*tech.layer(f"{metal}_label"))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (metal, round(point.x * layout.dbu, 4), round(point.y * layout.dbu, 4))
    return found


def via1(canvas: Canvas, x: float, y: float) -> None:
    canvas.centered("via", x, y, R("via.1a"), R("via.1a"))
    canvas.centered("met1", x, y, VIA1_ACROSS, VIA1_ALONG)
    canvas.centered("met2", x, y, VIA1_ACROSS, VIA1_ALONG)


def via2(pen: Pen, x: float, y: float) -> None:
    pen.centered("via2", x, y, VIA2, VIA2)
    pen.centered("met2", x, y, *VIA2_PAD)


def via3(pen: Pen, x: float, y: float) -> None:
    pen.centered("via3", x, y, VIA3, VIA3)
    pen.centered("met3", x, y, VIA3_PAD, VIA3_PAD)
    pen.centered("met4", x, y, VIA3_PAD, VIA3_PAD)


def riser(sense: comparator.ComparatorLayout, net: str, side: int = 1):
    """The comparator's met3 riser of a net, on the side of its axis given."""
    return next(s for s in sense.wiring.risers if s.net == net and (s.left + s.right) * side > 0)
