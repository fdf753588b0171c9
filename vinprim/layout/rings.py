"""Guard ring cells"""

import klayout.db as db

from vinprim import devices
from vinprim.devices import Canvas
from vinprim.primitives.params import GuardRing


def build(name: str, params: GuardRing, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """A ring on its own, its opening's lower left corner at the origin, with its net pinned on met1."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = devices.DBU
    top = Canvas(layout, name)
    ring = devices.guard_ring(layout, f"{name}_ring", params.kind, params.inner_width, params.inner_height,
                              params.kit)
    top.place(ring.cell)
    tap = devices.RING_TAP
    top.centered("met1_pin", params.inner_width / 2, -tap / 2, tap, tap)
    top.label("met1_label", params.net, params.inner_width / 2, -tap / 2)
    return layout, top.cell
