"""Ring-less cores and their rings"""

from dataclasses import dataclass, field

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas, nm
from vinprim.layout.wiring import RISER_WIDTH, VIA_REACH, Wiring
from vinprim.layout import rings
from vinprim.primitives.params import GuardRing, ports

# Space from everything a core draws to the inside of its ring
RING_MARGIN = 0.3


@dataclass
class Pin:
    net: str
    layer: str
    x: float
    y: float


@dataclass
class Core:
    """A primitive without its ring, with the points where a parent connects to it."""

    cell: db.Cell
    params: object
    pins: dict[str, Pin]
    # Points on met2 that the ring joins to vss
    ties: list[tuple[float, float]] = field(default_factory=list)
    # Tracks the core drew, in its own frame, for a block that routes past it
    tracks: list = field(default_factory=list)
    # Finger rows the core placed
    rows: list = field(default_factory=list)
    # The x of every strip or gate pad that meets a track, by (net, track height)
    reached: dict = field(default_factory=dict)
    # Centres of the via1 cuts on the core's tracks, which a block's own cuts keep clear of
    cuts: list = field(default_factory=list)

    @property
    def box(self) -> db.DBox:
        return self.cell.dbbox()


def ringed(layout: db.Layout, name: str, inner: Core, margin: float = RING_MARGIN) -> db.Cell:
    """Place a core inside a closed, contacted p-tap ring on vss and pin every port in the top cell."""
    box = inner.box
    width = tech.snap(box.width() + 2 * margin)
    height = tech.snap(box.height() + 2 * margin)
    top = Canvas(layout, name)
    top.place(rings.ring_cell(layout, f"{name}_ring", GuardRing("ptap", width, height, inner.params.kit)), 0.0, 0.0)
    dx, dy = tech.snap(margin - box.left), tech.snap(margin - box.bottom)
    top.cell.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans(nm(dx), nm(dy))))

    # Pin each net where the core offers it
    for pin in inner.pins.values():
        x, y = tech.snap(pin.x + dx), tech.snap(pin.y + dy)
        size = RISER_WIDTH if pin.layer == "met3" else 0.3
        top.centered(pin.layer, x, y, size, size)
        top.centered(f"{pin.layer}_pin", x, y, size, size)
        top.label(f"{pin.layer}_label", pin.net, x, y)
    tap = devices.RING_TAP

    # Tie each point the core offers to the nearer side of the ring, on met2
    wiring = Wiring(top)
    for x, y in inner.ties:
        x, y = tech.snap(x + dx), tech.snap(y + dy)
        side = -tap / 2 if x < width / 2 else width + tap / 2
        wiring.track("vss", y, min(x, side) - VIA_REACH, max(x, side) + VIA_REACH)
        wiring.via1(side, y)

    top.centered("met1_pin", width / 2, -tap / 2, tap, tap)
    top.label("met1_label", "vss", width / 2, -tap / 2)
    return top.cell


def build_cell(name: str, params, make_core, layout: db.Layout | None = None,
               margin: float = RING_MARGIN) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell of a primitive: its core inside its p-tap ring, every port pinned."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    inner = make_core(layout, f"{name}_core", params)
    missing = set(ports(params)) - set(inner.pins) - {"vss"}
    if missing:
        raise ValueError(f"{name}: no pin for {sorted(missing)}")
    return layout, ringed(layout, name, inner, margin)
