"""Tracks, risers and placed rows"""

from dataclasses import dataclass, field

from vinprim import tech
from vinprim.devices import Canvas, Row

R = tech.rule

TRACK_WIDTH = 0.3
RISER_WIDTH = 0.4
STRIP_WIDTH = R("via.1a") + 2 * R("via.4a")
VIA_PAD = R("via.1a") + 2 * R("via.5a")
VIA_REACH = VIA_PAD / 2
# A track must run this far past a riser for the via2 between them
VIA2_REACH = R("via2.1a") / 2 + R("via2.5")
# Via pads on neighbouring tracks may sit side by side, so the pitch is set by met1
TRACK_PITCH = round(VIA_PAD + R("m1.2"), 4)


@dataclass
class Segment:
    net: str
    layer: str
    left: float
    bottom: float
    right: float
    top: float


@dataclass
class Wiring:
    """Met2 tracks and met3 risers, each on a named net.

    A riser drops a via2 onto every track of its own net that it crosses,
    and refuses to overlap, or come too close to, a riser of another net.
    """

    canvas: Canvas
    tracks: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    cuts: list = field(default_factory=list)

    def track(self, net: str, y: float, left: float, right: float) -> Segment:
        half = TRACK_WIDTH / 2
        segment = Segment(net, "met2", left, y - half, right, y + half)
        for other in self.tracks:
            if other.net != net and _near(segment, other, R("m2.2")):
                raise ValueError(f"track {net} at y={y} clashes with track {other.net} at y={other.bottom + half}")
        self.tracks.append(segment)
        self.canvas.box("met2", left, y - half, right, y + half)
        return segment

    def riser(self, net: str, x: float, bottom: float, top: float) -> Segment:
        half = RISER_WIDTH / 2
        segment = Segment(net, "met3", x - half, bottom, x + half, top)
        for other in self.risers:
            if other.net != net and _near(segment, other, R("m3.2")):
                raise ValueError(f"riser {net} at x={x} clashes with riser {other.net}")
        self.risers.append(segment)
        self.canvas.box("met3", x - half, bottom, x + half, top)
        for track in self.tracks:
            y = (track.bottom + track.top) / 2
            if track.net == net and bottom <= y <= top and track.left <= x - VIA2_REACH and x + VIA2_REACH <= track.right:
                self.via2(x, y)
        return segment

    def via2(self, x: float, y: float) -> None:
        self.canvas.centered("via2", x, y, R("via2.1a"), R("via2.1a"))

    def via1(self, x: float, y: float) -> None:
        # Two pads this close on one track only occur where a strap joins them,
        # so the second cut is left out rather than merged into the first
        pitch = R("via.1a") + R("via.2")
        self.canvas.centered("met1", x, y, STRIP_WIDTH, VIA_PAD)
        if any(abs(y - y0) < 1e-6 and 0 < abs(x - x0) < pitch for x0, y0 in self.cuts):
            return
        self.cuts.append((x, y))
        self.canvas.centered("via", x, y, R("via.1a"), R("via.1a"))

    def pin(self, net: str, layer: str, x: float, y: float, width: float, height: float) -> None:
        self.canvas.centered(layer, x, y, width, height)
        self.canvas.centered(f"{layer}_pin", x, y, width, height)
        self.canvas.label(f"{layer}_label", net, x, y)


def _near(a: Segment, b: Segment, space: float) -> bool:
    return not (a.right + space <= b.left or b.right + space <= a.left
                or a.top + space <= b.bottom or b.top + space <= a.bottom)


@dataclass
class Placed:
    """A finger row placed in the top cell, flipped so its gates point down if asked."""

    row: Row
    x: float
    y: float
    flip: bool

    @property
    def top(self) -> float:
        return self.y + self.row.finger_width

    def column(self, index: int) -> float:
        return self.x + self.row.columns[index]

    def finger(self, index: int) -> float:
        return self.x + self.row.fingers[index]

    @property
    def pad_y(self) -> float:
        return self.top - self.row.gate_pad_y if self.flip else self.y + self.row.gate_pad_y

    @property
    def sd_edge(self) -> float:
        return self.top if self.flip else self.y

    @property
    def gate_edge(self) -> float:
        """Far edge of the gate pads, away from the diffusion."""
        return self.top - self.row.pad_top if self.flip else self.y + self.row.pad_top



def place_row(canvas: Canvas, row: Row, x: float, y: float, flip: bool = False) -> Placed:
    """Place a row with its diffusion from y to y + finger_width."""
    canvas.place(row.cell, x, y + row.finger_width if flip else y, flip)
    return Placed(row, x, y, flip)


def sd_tracks(placed: Placed, nets: list[str]) -> dict[str, float]:
    """Track heights for source and drain nets, outward from the diffusion."""
    sign = 1 if placed.flip else -1
    return {net: tech.snap(placed.sd_edge + sign * (0.45 + i * TRACK_PITCH)) for i, net in enumerate(nets)}


def gate_tracks(placed: Placed, nets: list[str]) -> dict[str, float]:
    sign = -1 if placed.flip else 1
    return {net: tech.snap(placed.gate_edge + sign * (0.35 + i * TRACK_PITCH)) for i, net in enumerate(nets)}


def connect_columns(wiring: Wiring, placed: Placed, tracks: dict[str, float]) -> dict[str, list[float]]:
    """Run each source and drain strip on met1 to its net's track; returns the strips' x by net."""
    reached: dict[str, list[float]] = {}
    for index, net in enumerate(placed.row.diffusion_nets):
        x = placed.column(index)
        y = tracks[net]
        edge = placed.sd_edge
        wiring.canvas.box("met1", x - STRIP_WIDTH / 2, min(y - VIA_REACH, edge), x + STRIP_WIDTH / 2, max(y + VIA_REACH, edge))
        wiring.via1(x, y)
        reached.setdefault(net, []).append(x)
    return reached


def connect_gates(wiring: Wiring, placed: Placed, tracks: dict[str, float]) -> dict[str, list[float]]:
    """Run each gate pad on met1 to its net's track; returns the pads' x by net."""
    reached: dict[str, list[float]] = {}
    for index, net in enumerate(placed.row.gate_nets):
        if index in placed.row.tied:
            continue
        x = placed.finger(index)
        y = tracks[net]
        pad = placed.pad_y
        wiring.canvas.box("met1", x - STRIP_WIDTH / 2, min(y - VIA_REACH, pad), x + STRIP_WIDTH / 2, max(y + VIA_REACH, pad))
        wiring.via1(x, y)
        reached.setdefault(net, []).append(x)
    return reached
