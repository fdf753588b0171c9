"""Pair primitive layouts"""

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout.cores import Core, Pin, build_cell
from vinprim.layout.wiring import TRACK_PITCH, Wiring, connect_columns, connect_gates, gate_tracks, \
    place_row, sd_tracks
from vinprim.primitives.params import CommonCentroidPair, CrossCoupledPair, InterdigitatedPair

# A track runs this far past its last strip or riser
TRACK_END = 0.3
# Distance from a row to its first source or drain track
SD_FIRST = 0.45
# Riser columns sit on multiples of this pitch from the axis
RISER_PITCH = 0.8
# Nets whose tracks may be fitted to one side, because the mirror maps them onto each other
MIRRORED = {"inp": "inn", "inn": "inp", "dp": "dn", "dn": "dp", "outp": "outn", "outn": "outp"}


class CoreBuilder:
    """Finger rows, met2 tracks and met3 risers in a cell of their own, centred on x = 0."""

    def __init__(self, layout: db.Layout, name: str, params):
        self.layout = layout
        self.params = params
        self.name = name
        self.canvas = Canvas(layout, name)
        self.wiring = Wiring(self.canvas)
        self.reached: dict[tuple[str, float], list[float]] = {}
        self.risers: dict[str, list[float]] = {}
        self.pins: dict[str, Pin] = {}
        self.rows: list[devices.Row] = []

    def row(self, index: int, nets) -> devices.Row:
        p = self.params
        row = devices.finger_row(self.layout, f"{self.name}_row{index}", "nfet_01v8", p.finger_width, p.length,
                                 nets[0], nets[1], p.kit)
        self.rows.append(row)
        return row

    def connect(self, placed, tracks: dict[str, float], gates: bool = False) -> None:
        reached = (connect_gates if gates else connect_columns)(self.wiring, placed, tracks)
        for net, xs in reached.items():
            self.reached.setdefault((net, tracks[net]), []).extend(xs)

    def draw_tracks(self, groups: list[dict[str, float]]) -> None:
        """Draw each track over the strips it reaches and out to its net's riser."""
        for group in groups:
            for net, y in group.items():
                xs = self.reached.get((net, y), []) + self.risers.get(net, [])
                if not xs:
                    raise ValueError(f"track {net} at y={y} reaches nothing")
                if net in MIRRORED:
                    left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
                else:
                    half = max(abs(x) for x in xs) + TRACK_END
                    left, right = -half, half
                self.wiring.track(net, y, tech.snap(left), tech.snap(right))

    def rise(self, net: str) -> None:
        """A met3 riser in each of the net's columns over all its tracks, with the net's pin on the first."""
        ys = [(t.bottom + t.top) / 2 for t in self.wiring.tracks if t.net == net]
        bottom, top = tech.snap(min(ys) - TRACK_END), tech.snap(max(ys) + TRACK_END)
        for x in self.risers[net]:
            self.wiring.riser(net, x, bottom, top)
        self.pins[net] = Pin(net, "met3", self.risers[net][0], tech.snap((bottom + top) / 2))

    def track_pin(self, net: str) -> None:
        """The net's pin at the middle of its only track, which is the axis unless the track keeps to one side."""
        tracks = [t for t in self.wiring.tracks if t.net == net]
        if len(tracks) != 1:
            raise ValueError(f"pin {net}: {len(tracks)} tracks, expected one")
        track = tracks[0]
        self.pins[net] = Pin(net, "met2", tech.snap((track.left + track.right) / 2), tech.snap((track.bottom + track.top) / 2))

    def core(self) -> Core:
        return Core(self.canvas.cell, self.params, self.pins, tracks=list(self.wiring.tracks), rows=list(self.rows),
                    reached=dict(self.reached), cuts=list(self.wiring.cuts))


def single_row(builder: CoreBuilder, drains: list[str], gates: list[str]):
    """One row with its gate pads up, source and drain tracks below and gate tracks above."""
    row = builder.row(0, builder.params.rows()[0])
    placed = place_row(builder.canvas, row, tech.snap(-row.width / 2), 0.0)
    sd = sd_tracks(placed, [drains[0], "s", drains[1]])
    gate = gate_tracks(placed, gates)
    builder.connect(placed, sd)
    builder.connect(placed, gate, gates=True)
    return sd, gate


def interdigitated_core(layout: db.Layout, name: str, params: InterdigitatedPair) -> Core:
    builder = CoreBuilder(layout, name, params)
    sd, gate = single_row(builder, ["dn", "dp"], ["inp", "inn"])
    builder.draw_tracks([sd, gate])
    for net in ("dn", "s", "dp", "inp", "inn"):
        builder.track_pin(net)
    return builder.core()


def cross_coupled_core(layout: db.Layout, name: str, params: CrossCoupledPair,
                       risers: dict[str, list[float]] | None = None) -> Core:
    """The drains below the row and the gates above it, each output joined by a riser.

    Device A drains outn and sits first from the left, so outn rises left of
    the axis and outp right of it. With one group a device, A fills the left
    half and B the right, so both drains share one track height, split at the
    axis, with s below it. A block can give its own riser columns, and every
    net named there rises in each of its columns.
    """
    builder = CoreBuilder(layout, name, params)
    builder.risers = risers if risers is not None else {"outn": [-RISER_PITCH], "outp": [RISER_PITCH]}
    if params.groups == 1:
        row = builder.row(0, params.rows()[0])
        placed = place_row(builder.canvas, row, tech.snap(-row.width / 2), 0.0)
        drain = tech.snap(placed.sd_edge - SD_FIRST)
        sd = {"outn": drain, "outp": drain, "s": tech.snap(drain - TRACK_PITCH)}
        gate = gate_tracks(placed, ["outp", "outn"])
        builder.connect(placed, sd)
        builder.connect(placed, gate, gates=True)
    else:
        sd, gate = single_row(builder, ["outn", "outp"], ["outp", "outn"])
    builder.draw_tracks([sd, gate])
    for net in builder.risers:
        builder.rise(net)
    if "s" not in builder.risers:
        builder.track_pin("s")
    return builder.core()


def common_centroid_core(layout: db.Layout, name: str, params: CommonCentroidPair,
                         risers: dict[str, list[float]] | None = None) -> Core:
    """The lower row faces down onto its gate tracks, the upper row up onto its own.

    The source and drain tracks of both rows lie between them, and a riser
    for each net joins its tracks in the two rows. A block can give its own
    riser columns, one or more for each of s, dn, dp, inp and inn.
    """
    builder = CoreBuilder(layout, name, params)
    p = RISER_PITCH
    builder.risers = risers if risers is not None else \
        {"s": [0.0], "dn": [-2 * p], "dp": [2 * p], "inp": [-3 * p], "inn": [3 * p]}
    lower_nets, upper_nets = params.rows()
    lower, upper = builder.row(0, lower_nets), builder.row(1, upper_nets)

    reach = lower.pad_top - lower.finger_width
    p_lower = place_row(builder.canvas, lower, tech.snap(-lower.width / 2), tech.snap(TRACK_PITCH + reach), flip=True)
    low_gates = gate_tracks(p_lower, ["inn", "inp"])
    low_sd = sd_tracks(p_lower, ["dp", "s", "dn"])
    y = tech.snap(low_sd["dn"] + 3 * TRACK_PITCH + SD_FIRST)
    p_upper = place_row(builder.canvas, upper, tech.snap(-upper.width / 2), y)
    high_sd = sd_tracks(p_upper, ["dn", "s", "dp"])
    high_gates = gate_tracks(p_upper, ["inp", "inn"])

    builder.connect(p_lower, low_gates, gates=True)
    builder.connect(p_lower, low_sd)
    builder.connect(p_upper, high_sd)
    builder.connect(p_upper, high_gates, gates=True)
    builder.draw_tracks([low_gates, low_sd, high_sd, high_gates])
    for net in ("s", "dn", "dp", "inp", "inn"):
        builder.rise(net)
    return builder.core()


CORES = {
    InterdigitatedPair: interdigitated_core,
    CommonCentroidPair: common_centroid_core,
    CrossCoupledPair: cross_coupled_core,
}


def core(layout: db.Layout, name: str, params) -> Core:
    if type(params) not in CORES:
        raise ValueError(f"params: no pair generator for {type(params).__name__}")
    return CORES[type(params)](layout, name, params)


def build(name: str, params, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell: the core of the given parameters inside its ring."""
    return build_cell(name, params, core, layout)
