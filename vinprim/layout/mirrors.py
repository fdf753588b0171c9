"""Current mirror layouts"""

import klayout.db as db

from vinprim import devices, tech
from vinprim.layout.cores import Core, build_cell
from vinprim.layout.pairs import CoreBuilder
from vinprim.layout.wiring import gate_tracks, place_row, sd_tracks
from vinprim.primitives.params import Mirror


def mirror_core(layout: db.Layout, name: str, params: Mirror) -> Core:
    """One row with its gates up on one in track, drains and sources below.

    A riser on the axis joins the gate track to the input's drain track, and
    the vss track reaches out at both ends, where the ring picks it up.
    """
    builder = CoreBuilder(layout, name, params)
    builder.risers = {"in": [0.0]}
    row = builder.row(0, params.rows()[0])
    placed = place_row(builder.canvas, row, tech.snap(-row.width / 2), 0.0)
    sd = sd_tracks(placed, ["in", "vss", "out"])
    gate = gate_tracks(placed, ["in"])
    builder.connect(placed, sd)
    builder.connect(placed, gate, gates=True)
    builder.draw_tracks([sd, gate])
    builder.rise("in")
    builder.track_pin("out")
    track = next(t for t in builder.wiring.tracks if t.net == "vss")
    ties = [(track.left, sd["vss"]), (track.right, sd["vss"])]
    return Core(builder.canvas.cell, params, builder.pins, ties, list(builder.wiring.tracks), list(builder.rows))


def device_row(layout: db.Layout, name: str, params: Mirror, nets: dict[str, str]) -> devices.Row:
    """The mirror's finger row alone, its nets renamed, for a block that routes it on tracks it shares."""
    diffusion, gates = params.rows()[0]
    return devices.finger_row(layout, name, "nfet_01v8", params.finger_width, params.length,
                              [nets.get(net, net) for net in diffusion], [nets.get(net, net) for net in gates],
                              params.kit)


def build(name: str, params: Mirror, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell: the mirror core inside its p-tap ring."""
    return build_cell(name, params, mirror_core, layout)
