"""Current mirror layouts"""

import klayout.db as db

from vinprim import tech
from vinprim.layout.cores import Core, build_cell
from vinprim.layout.pairs import CoreBuilder
from vinprim.layout.wiring import gate_tracks, place_row, sd_tracks
from vinprim.primitives.params import Mirror


def mirror_core(layout: db.Layout, name: str, params: Mirror, slots: tuple = ("in", "vss", "out"),
                flip: bool = False, risers: dict[str, list[float]] | None = None) -> Core:
    """One row with its gates on one in track and its drains and sources on tracks on the far side.

    Unflipped, the gates point up and the source and drain tracks lie below,
    in the order of slots outward from the row; flipped, the gates point down
    and the tracks lie above. A block that shares the tracks with a row of
    its own leaves a slot free as None. A riser joins the gate track to the
    input's drain track, on the axis unless the block gives its columns, and
    the vss track reaches out at both ends, where a ring picks it up.
    """
    named = [slot for slot in slots if slot is not None]
    if len(named) != 3 or set(named) != {"in", "vss", "out"}:
        raise ValueError(f"slots: {slots!r} must name in, vss and out once each")
    builder = CoreBuilder(layout, name, params)
    builder.risers = risers if risers is not None else {"in": [0.0]}
    row = builder.row(0, params.rows()[0])
    placed = place_row(builder.canvas, row, tech.snap(-row.width / 2), 0.0, flip)
    levels = sd_tracks(placed, [slot if slot is not None else f"free{index}" for index, slot in enumerate(slots)])
    sd = {net: levels[net] for net in ("in", "vss", "out")}
    gate = gate_tracks(placed, ["in"])
    builder.connect(placed, sd)
    builder.connect(placed, gate, gates=True)
    builder.draw_tracks([sd, gate])
    builder.rise("in")
    builder.track_pin("out")
    track = next(t for t in builder.wiring.tracks if t.net == "vss")
    ties = [(track.left, sd["vss"]), (track.right, sd["vss"])]
    return Core(builder.canvas.cell, params, builder.pins, ties, list(builder.wiring.tracks), list(builder.rows),
                dict(builder.reached), list(builder.wiring.cuts))


def build(name: str, params: Mirror, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell: the mirror core inside its p-tap ring."""
    return build_cell(name, params, mirror_core, layout)
