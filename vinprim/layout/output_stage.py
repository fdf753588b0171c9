"""Output stage layout"""

from dataclasses import dataclass

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout import rings
from vinprim.layout.wiring import STRIP_WIDTH, VIA_REACH, Wiring, place_row
from vinprim.primitives.params import GuardRing
from vinprim.sizes import OUTPUT_STAGE, OutputStageSizes

R = tech.rule

PORTS = ("vdd", "vss", "clkb", "outp", "outn", "q", "qb")

# Space from a diffusion to the inside of its ring, and between rows in one ring
RING_MARGIN = 0.3
ROW_GAP = 0.3
# Space from the p-tap ring to the n-well of the pfet ring
WELL_GAP = 0.2
# Track levels below the rows' tops: the first two run over the diffusion
SOURCE_LEVELS = (-0.19, -0.64)
LEVEL_PITCH = 0.46
# A track runs this far past a via1, and this far past a riser's via2
VIA1_END = 0.16
VIA2_END = 0.2
# Space from a last track to the inside of its ring
TRACK_CLEAR = 0.3
RISER_HALF_SPAN = 0.25


@dataclass(frozen=True)
class Port:
    """Where the parent cell connects to a net, in the cell's own frame."""

    net: str
    layer: str
    x: float
    y: float
    width: float
    height: float


@dataclass
class Segment:
    net: str
    side: str
    pins: list
    risers: list
    level: int = -1

    @property
    def left(self) -> float:
        return min([x - VIA1_END for x in self.pins] + [x - VIA2_END for x in self.risers])

    @property
    def right(self) -> float:
        return max([x + VIA1_END for x in self.pins] + [x + VIA2_END for x in self.risers])


def assign_levels(segments: list[Segment], first: int = 0) -> int:
    """Put each segment on the lowest level where it clears every other, left to right; return the level count."""
    ends: dict[int, float] = {}
    for segment in sorted(segments, key=lambda s: s.left):
        level = first
        while level in ends and ends[level] + R("m2.2") > segment.left - 1e-9:
            level += 1
        segment.level = level
        ends[level] = segment.right
    return max(ends) + 1 if ends else first


class OutputStageLayout:
    """StrongARM latch, NAND2 latch and clkd inverter in a p-tap ring and an n-tap ring side by side.

    Every row has its top on one line, so the gate pads of all rows share a
    level. Source and drain tracks run over the diffusion or below it, gate
    tracks above, and met3 risers join the two sides of a net.
    """

    def __init__(self, sizes: OutputStageSizes = OUTPUT_STAGE, layout: db.Layout | None = None,
                 name: str = "output_stage"):
        self.sizes = sizes
        if layout is None:
            layout = db.Layout()
            layout.dbu = devices.DBU
        self.layout = layout
        self.top = Canvas(layout, name)
        self.wiring = Wiring(self.top)
        self.ports: dict[str, Port] = {}

    def check_sizes(self) -> None:
        s = self.sizes
        shared = {"strongarm nfets": (s.input_pair, s.tail, s.latch_n),
                  "pfets": (s.latch_p, s.reset, s.nand_p)}
        for group, members in shared.items():
            if len({(m.finger_width, m.length, m.low_vt) for m in members}) != 1:
                raise ValueError(f"sizes: the {group} share one diffusion, so they need one finger shape and threshold")
        for field in ("nand_n", "delay_n"):
            if getattr(s, field).low_vt:
                raise ValueError(f"sizes: {field} is drawn with standard threshold")
        drawn = {"input_pair": 1, "latch_n": 1, "tail": 2, "latch_p": 1, "reset": 1, "nand_n": 1, "nand_p": 1,
                 "delay_n": 1, "delay_p": 1}
        for field, fingers in drawn.items():
            if getattr(s, field).fingers != fingers:
                raise ValueError(f"sizes: {field} is drawn with {fingers} finger(s)")

    # Rows

    def make_rows(self) -> None:
        s = self.sizes

        def row(name, kind, size, diffusion, gates):
            return devices.finger_row(self.layout, name, kind, size.finger_width, size.length, diffusion, gates)

        # xs, ns, nr and xr stay inside their diffusion, and the inputs sit either side of the tail
        strongarm = "nfet_01v8_lvt" if s.input_pair.low_vt else "nfet_01v8"
        self.n_rows = [
            row("strongarm_n", strongarm, s.input_pair, ["sb", "xs", "foot", "vss", "foot", "xr", "rb"],
                ["rb", "outp", "clkd", "clkd", "outn", "sb"]),
            row("nand_n", "nfet_01v8", s.nand_n, ["q", "ns", "vss", "nr", "qb"], ["sb", "qb", "q", "rb"]),
            row("delay_n", "nfet_01v8", s.delay_n, ["vss", "clkd"], ["clkb"]),
        ]
        self.p_rows = [
            row("delay_p", "pfet_01v8", s.delay_p, ["clkd", "vdd"], ["clkb"]),
            row("pfets", "pfet_01v8", s.nand_p, ["vdd", "q", "vdd", "qb", "vdd", "sb", "vdd", "rb", "vdd"],
                ["qb", "sb", "rb", "q", "clkd", "rb", "sb", "clkd"]),
        ]

    def place_rows(self) -> None:
        """Place the rows from the left, tops on one line; returns nothing, sets the ring openings in x."""
        t = devices.RING_TAP
        enclosure = max(R("psd.5a"), R("nsd.5a"))
        self.top_y = max(r.finger_width for r in self.n_rows + self.p_rows)
        self.placed = []

        x = tech.snap(enclosure + t)
        self.n_opening = [x, None]
        x += RING_MARGIN
        for index, row in enumerate(self.n_rows):
            self.placed.append(place_row(self.top, row, tech.snap(x), tech.snap(self.top_y - row.finger_width)))
            x += row.width + ROW_GAP
            if row.kind == "nfet_01v8_lvt":
                self.check_lvtn_clearance(row, self.n_rows[:index], self.n_rows[index + 1:])
        x += RING_MARGIN - ROW_GAP
        self.n_opening[1] = tech.snap(x)

        x = tech.snap(x + t + WELL_GAP + R("difftap.10") + t)
        self.p_opening = [x, None]
        x += RING_MARGIN
        for row in self.p_rows:
            self.placed.append(place_row(self.top, row, tech.snap(x), tech.snap(self.top_y - row.finger_width)))
            x += row.width + ROW_GAP
        x += RING_MARGIN - ROW_GAP
        self.p_opening[1] = tech.snap(x)

        # Cover each ring's rows with one implant, so the gaps between rows hold no narrow slot
        for rows, implant, enclosure in ((self.placed[:len(self.n_rows)], "nsdm", R("nsd.5a")),
                                         (self.placed[len(self.n_rows):], "psdm", R("psd.5a"))):
            self.top.box(implant, rows[0].x - enclosure, min(r.y for r in rows) - enclosure,
                         rows[-1].x + rows[-1].row.width + enclosure, self.top_y + enclosure)

    @staticmethod
    def check_lvtn_clearance(row, before, after) -> None:
        """Raise ValueError where a low-threshold row's lvtn comes too near a neighbouring row.

        A standard row's nearest gate must lie lvtn.3a outside the lvtn, and a
        low-threshold neighbour's lvtn must overlap this one or clear it by lvtn.2.
        """
        # lvtn reaches lvtn.4b past the diffusion, and each neighbour's nearest gate edge sits inside its own
        edges = []
        if before:
            edges.append((before[-1], before[-1].width - before[-1].fingers[-1] - before[-1].length / 2))
        if after:
            edges.append((after[0], after[0].fingers[0] - after[0].length / 2))
        for neighbour, inset in edges:
            if neighbour.kind == "nfet_01v8_lvt":
                space = ROW_GAP - 2 * R("lvtn.4b")
                if 1e-9 < space < R("lvtn.2") - 1e-9:
                    raise ValueError(f"rows: lvtn of {row.cell.name} and {neighbour.cell.name} lie {space:.3f} um "
                                     f"apart, less than lvtn.2")
                continue
            clearance = ROW_GAP + inset - R("lvtn.4b")
            if clearance < R("lvtn.3a") - 1e-9:
                raise ValueError(f"rows: lvtn of {row.cell.name} comes {clearance:.3f} um from a gate "
                                 f"of {neighbour.cell.name}, less than lvtn.3a")

    # Routing plan

    def pins(self) -> dict[tuple[str, str], list[float]]:
        """Source and drain pins (side s) and gate pins (side g) of every routed net."""
        skip = {"xs", "xr", "ns", "nr", "vss", "vdd"}
        pins: dict[tuple[str, str], list[float]] = {}
        for placed in self.placed:
            for index, net in enumerate(placed.row.diffusion_nets):
                if net not in skip:
                    pins.setdefault((net, "s"), []).append(placed.column(index))
            for index, net in enumerate(placed.row.gate_nets):
                pins.setdefault((net, "g"), []).append(placed.finger(index))
        return pins

    def plan(self) -> None:
        pins = self.pins()
        n_row, nand, _, _, p_row = self.placed
        boundary = (self.n_opening[1] + self.p_opening[0]) / 2

        # Riser columns, kept 0.75 um apart; q and qb run on to the bottom edge as ports and
        # clkb to the top edge, on the side of the inputs where the core meets the stage
        self.riser_x = {
            ("rb", "n"): n_row.column(6),
            ("sb", "n"): tech.snap(n_row.column(6) + 0.75),
            ("qb", "n"): tech.snap(n_row.column(6) + 1.5),
            ("q", "n"): tech.snap(n_row.column(6) + 2.25),
            ("clkd", "x"): tech.snap(boundary),
            ("clkb", "x"): tech.snap(boundary + 0.8),
            ("qb", "p"): p_row.finger(0),
            ("q", "p"): tech.snap(p_row.finger(3) - 0.1),
            ("sb", "p"): p_row.column(5),
            ("rb", "p"): tech.snap(p_row.column(7) - 0.15),
        }

        # Each net crosses between the rings on one side only; on the other
        # side every ring keeps its own segment with its own riser
        crossing = {"s": {"sb", "q", "qb", "clkd", "foot"}, "g": {"rb", "clkd", "clkb"}}
        self.segments = {"s": [], "g": []}
        for (net, side), xs in pins.items():
            if net in ("outp", "outn"):
                continue
            risers = {ring: x for (n, ring), x in self.riser_x.items() if n == net}
            if net in crossing[side]:
                self.segments[side].append(Segment(net, side, xs, list(risers.values())))
                continue
            for ring, (low, high) in (("n", self.n_opening), ("p", self.p_opening)):
                inside = [x for x in xs if low <= x <= high]
                if not inside:
                    continue
                if ring not in risers:
                    raise ValueError(f"{net}: pins on side {side} in ring {ring} but no riser there")
                self.segments[side].append(Segment(net, side, inside, [risers[ring]]))

        self.source_count = assign_levels(self.segments["s"])
        self.gate_count = assign_levels(self.segments["g"])

        # outp and outn take the top gate level where it is free above them, else one of their own
        n_row = self.placed[0]
        reach = VIA2_END + R("m2.2")
        spans = [(n_row.finger(1) - reach, n_row.finger(1) + reach), (n_row.finger(4) - reach, n_row.finger(4) + reach)]
        top = self.gate_count - 1
        taken = [s for s in self.segments["g"] if s.level == top
                 and any(s.left < high and low < s.right for low, high in spans)]
        if taken:
            self.gate_count += 1
            top += 1
        self.input_level = top

    def level_y(self, side: str, level: int) -> float:
        if side == "s":
            if level < len(SOURCE_LEVELS):
                return tech.snap(self.top_y + SOURCE_LEVELS[level])
            return tech.snap(self.top_y + SOURCE_LEVELS[-1] - (level - len(SOURCE_LEVELS) + 1) * LEVEL_PITCH)
        pad = self.placed[0].pad_y
        return tech.snap(pad + level * LEVEL_PITCH)

    # Drawing

    def draw_rings(self) -> None:
        t = devices.RING_TAP
        lowest_row = min(p.y for p in self.placed)
        lowest_track = self.level_y("s", self.source_count - 1)
        self.inner_bottom = tech.snap(min(lowest_track - TRACK_CLEAR, lowest_row - RING_MARGIN))
        highest = self.level_y("g", self.gate_count - 1)
        self.inner_top = tech.snap(highest + TRACK_CLEAR)
        height = tech.snap(self.inner_top - self.inner_bottom)

        for name, kind, (left, right) in (("ring_n", "ptap", self.n_opening), ("ring_p", "ntap", self.p_opening)):
            ring = rings.ring_cell(self.layout, name, GuardRing(kind, tech.snap(right - left), height))
            self.top.place(ring, left, self.inner_bottom)

        # Every supply column runs straight down onto its ring
        for placed in self.placed:
            for index, net in enumerate(placed.row.diffusion_nets):
                if net in ("vss", "vdd"):
                    x = placed.column(index)
                    self.top.box("met1", x - STRIP_WIDTH / 2, self.inner_bottom - t / 2, x + STRIP_WIDTH / 2, placed.y)

    def draw_segments(self) -> None:
        by_x = {}
        for placed in self.placed:
            for index, net in enumerate(placed.row.diffusion_nets):
                by_x[("s", round(placed.column(index), 4))] = placed
            for index, net in enumerate(placed.row.gate_nets):
                by_x[("g", round(placed.finger(index), 4))] = placed

        self.track_y: dict[str, list[float]] = {}
        for side in ("s", "g"):
            for segment in self.segments[side]:
                y = self.level_y(side, segment.level)
                for x in segment.pins:
                    self.connect(by_x[(side, round(x, 4))], side, x, y)
                self.wiring.track(segment.net, y, tech.snap(segment.left), tech.snap(segment.right))
                self.track_y.setdefault(segment.net, []).append(y)

    def connect(self, placed, side: str, x: float, y: float) -> None:
        """Run a pin's met1 from its column or gate pad to a track and via up."""
        if side == "s":
            low, high = placed.y, placed.top
            if not low + VIA_REACH <= y <= high - VIA_REACH:
                self.top.box("met1", x - STRIP_WIDTH / 2, min(y - VIA_REACH, low), x + STRIP_WIDTH / 2,
                             max(y + VIA_REACH, high))
        else:
            pad = placed.pad_y
            self.top.box("met1", x - STRIP_WIDTH / 2, min(y - VIA_REACH, pad), x + STRIP_WIDTH / 2,
                         max(y + VIA_REACH, pad))
        self.wiring.via1(x, y)

    def draw_risers(self) -> None:
        bottom_edge = self.inner_bottom - devices.RING_TAP - R("difftap.10")
        top_edge = self.inner_top + devices.RING_TAP + R("difftap.10")
        for (net, ring), x in self.riser_x.items():
            ys = []
            for side in ("s", "g"):
                for segment in self.segments[side]:
                    if segment.net == net and x in segment.risers:
                        ys.append(self.level_y(side, segment.level))
            port = net in ("q", "qb", "clkb") and ring in ("n", "x")
            if len(ys) != 2 and not (port and len(ys) == 1):
                raise ValueError(f"riser {net} at x={x}: expected a source and a gate track, found {len(ys)}")
            low, high = min(ys) - RISER_HALF_SPAN, max(ys) + RISER_HALF_SPAN
            half = 0.2
            if port and net == "clkb":
                high = top_edge
                self.ports[net] = Port(net, "met3", x, tech.snap(top_edge - half), 2 * half, 2 * half)
            elif port:
                low = bottom_edge
                self.ports[net] = Port(net, "met3", x, tech.snap(bottom_edge + half), 2 * half, 2 * half)
            self.wiring.riser(net, x, tech.snap(low), tech.snap(high))

    def draw_inputs(self) -> None:
        """outp and outn rise from their gates to a level of their own, mirror images about the pair's axis."""
        n_row = self.placed[0]
        y = self.level_y("g", self.input_level)
        for net, index in (("outp", 1), ("outn", 4)):
            x = n_row.finger(index)
            self.connect(n_row, "g", x, y)
            self.wiring.track(net, y, tech.snap(x - VIA2_END), tech.snap(x + VIA2_END))
            self.wiring.riser(net, x, tech.snap(y - 0.325), tech.snap(y + 0.325))
            self.ports[net] = Port(net, "met3", x, y, 0.4, 0.65)

    def draw_supply_ports(self) -> None:
        t = devices.RING_TAP
        middle = tech.snap((self.inner_bottom + self.inner_top) / 2)
        for net, x in (("vss", self.n_opening[0] - t / 2), ("vdd", self.p_opening[1] + t / 2)):
            devices.via_stack(self.top, tech.snap(x), middle, "met1", "met3")
            self.ports[net] = Port(net, "met3", tech.snap(x), middle, R("via2.1a") + 2 * R("m3.4"),
                                   R("via2.1a") + 2 * R("m3.4"))

    def build(self) -> db.Cell:
        self.check_sizes()
        self.make_rows()
        self.place_rows()
        self.plan()
        self.draw_rings()
        self.draw_segments()
        self.draw_risers()
        self.draw_inputs()
        self.draw_supply_ports()
        missing = set(PORTS) - set(self.ports)
        if missing:
            raise ValueError(f"ports without a connection point: {sorted(missing)}")

        # Move the lower left corner of the bounding box to the origin
        box = self.top.cell.dbbox()
        shift = db.DTrans(-box.left, -box.bottom)
        self.top.cell.transform(shift)
        self.ports = {net: Port(p.net, p.layer, tech.snap(p.x - box.left), tech.snap(p.y - box.bottom), p.width,
                                p.height) for net, p in self.ports.items()}
        return self.top.cell


def build(sizes: OutputStageSizes = OUTPUT_STAGE, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell, dict]:
    generator = OutputStageLayout(sizes, layout)
    cell = generator.build()
    return generator.layout, cell, generator.ports


def label_ports(layout: db.Layout, cell: db.Cell, ports: dict) -> None:
    """Draw pin shapes and labels at the connection points, for a cell written on its own."""
    canvas = Canvas.__new__(Canvas)
    canvas.layout, canvas.cell = layout, cell
    for port in ports.values():
        canvas.centered(f"{port.layer}_pin", port.x, port.y, port.width, port.height)
        canvas.label(f"{port.layer}_label", port.net, port.x, port.y)
