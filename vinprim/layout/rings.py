"""Guard ring cells"""

import klayout.db as db

from vinprim import devices
from vinprim.devices import Canvas
from vinprim.primitives.params import GuardRing


def ring_cell(layout: db.Layout, name: str, params: GuardRing) -> db.Cell:
    """The ring alone, its opening's lower left corner at the origin, for a cell or block to place."""
    return devices.guard_ring(layout, name, params.kind, params.inner_width, params.inner_height, params.kit).cell


def build(name: str, params: GuardRing, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """A ring on its own, with its net pinned on met1."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    top = Canvas(layout, name)
    top.place(ring_cell(layout, f"{name}_ring", params))
    tap = devices.RING_TAP
    top.centered("met1_pin", params.inner_width / 2, -tap / 2, tap, tap)
    top.label("met1_label", params.net, params.inner_width / 2, -tap / 2)
    return layout, top.cell
