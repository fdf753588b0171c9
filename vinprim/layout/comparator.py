"""Comparator core layout"""

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas, nm
from vinprim.layout import mirrors, output_stage, pairs, resistors, rings
from vinprim.layout.wiring import (RISER_WIDTH, STRIP_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA_REACH, Placed, Segment,
                                   Wiring, connect_columns, connect_gates, gate_tracks, place_row, sd_tracks)
from vinprim.primitives.params import CommonCentroidPair, CrossCoupledPair, GuardRing, Mirror, ResistorArray
from vinprim.rows import alternating, mirrored, unit_sequence
from vinprim.sizes import COMPARATOR, ComparatorSizes

R = tech.rule

# Space from a row's diffusion to the inside of its ring
RING_MARGIN = 0.6
# Space between blocks, ring to ring; p-tap rings that follow each other
# share one side instead
BLOCK_GAP = 0.5
SHARED_SIDE = -devices.RING_TAP
# Distances from a row to its first track, and from a last track to the ring
SD_FIRST = 0.45
GATE_FIRST = 0.35
TRACK_CLEAR = 0.4
# Riser columns sit on multiples of this pitch from the axis
RISER_PITCH = 0.8
# Share of the outputs' difference in run that outp's pad riser makes up, set on the extracted C
OUTP_BALANCE = 1.0
# Run of the band's clkb track past outp's riser, set on the extracted coupling to outp and outn
CLKB_BESIDE_OUTP = 4.1
# Space between rows that sit side by side in one tier
INVERTER_GAP = 0.8
# Space between the pfet rows, which share one implant; above the kit's 0.27 um diffusion
# spacing, and small enough that the four-finger centre row keeps the pfet tier's width
PFET_GAP = 0.32
# A track runs this far past its last strip or riser
TRACK_END = 0.3
# Nets that the mirror maps onto each other; every other net maps onto itself,
# so its tracks are drawn symmetric about the axis to keep the offset at zero
MIRRORED = {"outp": "outn", "outn": "outp", "dp": "dn", "dn": "dp", "inp": "inn", "inn": "inp"}
# Nets that rise on both sides of the axis. A clock riser on one side only
# coupled 1.1 fF more into one output than the other, and its edge kicked the
# latch the wrong way on a 5 mV input.
PAIRED = ("sl", "clk", "clkb", "iso")
# Riser columns, in riser pitches from the axis; vss rises over the rings' sides instead
RISER_COLUMNS = {"sp": 0, "sl": 1, "dn": -2, "dp": 2, "inp": -3, "inn": 3, "outn": -3, "outp": 3, "clk": 4,
                 "clkb": 5, "bias": -6, "vdd": 6, "iso": 7}
# The bias mirror's nets under the block's names
MIRROR_NETS = {"in": "bias", "out": "tail"}


class ComparatorLayout:
    """The comparator core, drawn whole and mirror-symmetric about x = 0.

    Blocks from the bottom: tail (mirror, inverter n, switches), input quad,
    cross-coupled pair, pfets, resistor array. Every ring has the same width.
    Each block routes on met2 tracks that span its ring, and met3 risers join
    the blocks. The vss risers run over the sides of the p-tap rings.
    """

    def __init__(self, sizes: ComparatorSizes = COMPARATOR, name: str = "comparator"):
        self.sizes = sizes
        self.layout = db.Layout()
        self.layout.dbu = devices.DBU
        self.top = Canvas(self.layout, name)
        self.wiring = Wiring(self.top)
        self.tracks: dict[str, list[float]] = {}
        self.reached: dict[tuple[str, float], list[float]] = {}
        self.blocks: dict[str, tuple[float, float]] = {}
        self.placed: dict[str, Placed] = {}
        self.ptap_rings: list[tuple[float, float]] = []
        self.core_rows: list[devices.Row] = []
        self.cores: dict = {}
        self.riser_x = {net: column * RISER_PITCH for net, column in RISER_COLUMNS.items()}

    # Helpers

    def row(self, name, kind, mos, nets):
        return devices.finger_row(self.layout, name, kind, mos.finger_width, mos.length, nets[0], nets[1])

    def ring(self, name: str, kind: str, bottom: float, top: float) -> float:
        """Ring of the common width from bottom to top, both inside edges; returns its outer top."""
        half = self.half
        bottom, top = tech.snap(bottom), tech.snap(top)
        params = GuardRing(kind, tech.snap(2 * half), tech.snap(top - bottom))
        self.top.place(rings.ring_cell(self.layout, name, params), -half, bottom)
        outer_top = top + devices.RING_TAP
        if kind == "ptap":
            self.ptap_rings.append((bottom - devices.RING_TAP, outer_top))
        else:
            outer_top += R("difftap.10")
        return outer_top

    def track(self, net: str, y: float, left: float | None = None, right: float | None = None,
              tie: bool = False) -> None:
        """A met2 track, by default across the whole ring and over both sides.

        A tied supply track also vias down onto both sides of its ring.
        """
        reach = self.half + devices.RING_TAP + 0.2
        left = -reach if left is None else left
        right = reach if right is None else right
        self.wiring.track(net, y, tech.snap(left), tech.snap(right))
        self.tracks.setdefault(net, []).append(y)
        if tie:
            for x in (-self.half - devices.RING_TAP / 2, self.half + devices.RING_TAP / 2):
                self.wiring.via1(x, y)

    def connect(self, placed, tracks: dict[str, float], gates: bool = False) -> None:
        """Run a row's strips or gate pads to their tracks and note where each track is reached."""
        reached = (connect_gates if gates else connect_columns)(self.wiring, placed, tracks)
        for net, xs in reached.items():
            self.reached.setdefault((net, tracks[net]), []).extend(xs)

    def place_core(self, core, y: float, names: dict[str, str]) -> None:
        """Place a library core on the axis and take its tracks, and where its strips meet them, into the
        block's routing under the block's names."""
        self.top.place(core.cell, 0.0, y)
        self.core_rows.extend(core.rows)
        for (net, level), xs in core.reached.items():
            self.reached.setdefault((names.get(net, net), tech.snap(level + y)), []).extend(xs)
        self.wiring.cuts.extend((x, tech.snap(cut_y + y)) for x, cut_y in core.cuts)
        for track in core.tracks:
            net = names.get(track.net, track.net)
            segment = Segment(net, track.layer, track.left, tech.snap(track.bottom + y), track.right,
                              tech.snap(track.top + y))
            self.wiring.tracks.append(segment)
            self.tracks.setdefault(net, []).append(tech.snap((segment.bottom + segment.top) / 2))

    def drawn_rows(self) -> list[devices.Row]:
        """Every finger row in the layout, the cores' included."""
        return list(self.rows.values()) + self.core_rows

    def mirror_params(self) -> Mirror:
        """The bias mirror, M7 and then M8 on one diffusion, as the library draws it."""
        s = self.sizes
        return Mirror(finger_width=s.tail.finger_width, length=s.tail.length,
                      pattern="O" * (s.tail.fingers // s.bias.fingers) + "I", unit_fingers=s.bias.fingers)

    def riser_columns(self, net: str) -> list[float]:
        if net in PAIRED:
            return [-self.riser_x[net], self.riser_x[net]]
        return [self.riser_x[net]] if net in self.riser_x else []

    def fitted(self, net: str, y: float) -> tuple[float, float]:
        """The least span of a track that reaches its strips and its net's risers."""
        return self.fitted_to(net, self.reached.get((net, y), []))

    def fitted_to(self, net: str, reached: list[float]) -> tuple[float, float]:
        xs = reached + self.riser_columns(net)
        if not xs:
            raise ValueError(f"track {net} at y={y} reaches nothing")
        if net in MIRRORED:
            return min(xs) - TRACK_END, max(xs) + TRACK_END
        half = max(abs(x) for x in xs) + TRACK_END
        return -half, half

    def tracks_of(self, groups: list[dict[str, float]]) -> None:
        """Draw each track, supplies across the ring and tied to it, every other net fitted."""
        for group in groups:
            for net, y in group.items():
                if net in ("vss", "vdd"):
                    self.track(net, y, tie=True)
                else:
                    self.track(net, y, *self.fitted(net, y))

    # Rows

    def make_rows(self) -> None:
        s = self.sizes
        if (s.track.finger_width, s.track.length) != (s.latch.finger_width, s.latch.length):
            raise ValueError("sizes: the track and latch switches share a row, so they need one finger shape")
        if (s.tail.finger_width, s.tail.length) != (s.bias.finger_width, s.bias.length):
            raise ValueError("sizes: the tail and bias devices share a row, so they need one finger shape")
        if s.tail.fingers % 2:
            raise ValueError("sizes: the tail needs an even finger count, so the bias device starts on vss")
        for name in ("input_pair", "track"):
            if getattr(s, name).fingers % 4:
                raise ValueError(f"sizes: {name} needs a multiple of four fingers to split about the axis")
        if s.cross_pair.fingers % 2:
            raise ValueError("sizes: cross_pair needs an even finger count, so each half ends on sl")
        if (s.inverter_p.finger_width, s.inverter_p.length) != (s.isolation_driver_p.finger_width,
                                                                  s.isolation_driver_p.length):
            raise ValueError("sizes: the two inverters' pfets share a row, so they need one finger shape")
        if s.inverter_p.fingers != 2 or s.isolation_driver_p.fingers != 2:
            raise ValueError("sizes: the centre pfet row is drawn as two clock fingers and two driver fingers")
        driver, inverter = s.isolation_driver_n, s.inverter_n
        if (driver.fingers, driver.length) != (inverter.fingers, inverter.length) or driver.finger_width > s.track.finger_width:
            raise ValueError("sizes: the driver's nfet takes the clock inverter's place on the right of the switch row")
        self.make_cores()
        self.rows = {
            "inverter_n": self.row("inverter_n", "nfet_01v8", s.inverter_n,
                                   alternating("vss", "clkb", "clk", s.inverter_n.fingers)),
            "driver_n": self.row("driver_n", "nfet_01v8", s.isolation_driver_n,
                                 alternating("iso", "vss", "clkb", s.isolation_driver_n.fingers)),
            "switches": self.row("switches", "nfet_01v8", s.track, unit_sequence(
                [("clkb", "sp", s.track.fingers // 2), ("clk", "sl", s.latch.fingers),
                 ("clkb", "sp", s.track.fingers // 2)], "tail")),
            "isolation_n": self.row("isolation_n", "pfet_01v8", s.isolation,
                                    alternating("dn", "outn", "iso", s.isolation.fingers)),
            "isolation_p": self.row("isolation_p", "pfet_01v8", s.isolation,
                                    mirrored(alternating("dn", "outn", "iso", s.isolation.fingers),
                                             {"dn": "dp", "outn": "outp"})),
            # The driver's two fingers on a shared iso drain on the axis, between M12's two
            # fingers, so the row is its own mirror image
            "inverter_p": self.row("inverter_p", "pfet_01v8", s.inverter_p,
                                   (["clkb", "vdd", "iso", "vdd", "clkb"], ["clk", "clkb", "clkb", "clk"])),
        }

    def make_cores(self) -> None:
        """The library's cores for the bias mirror, the input quad and the cross-coupled pair, on the block's
        riser columns."""
        s = self.sizes
        # M8 sits at the end of the mirror row, on the tail's finger shape. The mirror's tracks lie
        # above it, the first slot left for the switch row's clkb
        self.cores["mirror"] = mirrors.mirror_core(self.layout, "mirror", self.mirror_params(),
                                                   slots=(None, "vss", "in", "out"), flip=True,
                                                   risers={"in": self.riser_columns("bias")})
        quad = CommonCentroidPair(finger_width=s.input_pair.finger_width, length=s.input_pair.length,
                                  fingers=s.input_pair.fingers, groups=1)
        risers = {net: self.riser_columns("sp" if net == "s" else net) for net in ("s", "dn", "dp", "inp", "inn")}
        self.cores["input"] = pairs.common_centroid_core(self.layout, "input_quad", quad, risers)
        cross = CrossCoupledPair(finger_width=s.cross_pair.finger_width, length=s.cross_pair.length,
                                 fingers=s.cross_pair.fingers, groups=1)
        risers = {net: self.riser_columns(block_net) for net, block_net in
                  (("outn", "outn"), ("outp", "outp"), ("s", "sl"))}
        self.cores["cross"] = pairs.cross_coupled_core(self.layout, "cross_pair", cross, risers)

    def plan_width(self) -> None:
        """Pick the common ring opening and the vss riser columns over its sides."""
        rows = self.rows
        switch_tier = rows["switches"].width + 2 * (INVERTER_GAP + rows["inverter_n"].width)
        pfet_tier = rows["inverter_p"].width + 2 * (PFET_GAP + rows["isolation_n"].width)
        widest = max([switch_tier, pfet_tier] + [row.width for core in self.cores.values() for row in core.rows])
        slots = 7
        # The outer slot must clear the vss riser over the ring's side
        least = slots * RISER_PITCH + RISER_WIDTH / 2 + R("m3.2") + RISER_WIDTH / 2 - devices.RING_TAP / 2
        self.half = tech.snap(max(widest / 2 + RING_MARGIN, least))
        self.riser_x["vss"] = self.half + devices.RING_TAP / 2

    # Blocks

    def tail_block(self, bottom: float) -> float:
        rows = self.rows
        inverter, switches = rows["inverter_n"], rows["switches"]
        core = self.cores["mirror"]
        mirror = core.rows[0]
        inner = bottom + devices.RING_TAP

        # The mirror core faces down onto its gate track
        reach = mirror.pad_top - mirror.finger_width
        y = tech.snap(inner + TRACK_CLEAR + GATE_FIRST + reach)
        self.place_core(core, y, MIRROR_NETS)
        p_mirror = Placed(mirror, tech.snap(-mirror.width / 2), y, True)
        gates = gate_tracks(p_mirror, ["bias"])

        # Sources and drains of both tiers meet on shared tracks
        y = tech.snap(p_mirror.top + 2 * SD_FIRST + 5 * TRACK_PITCH)
        p_switch = place_row(self.top, switches, -switches.width / 2, y)
        # The inverter sits left of the switches, where its outer column and the mirror's end
        # column are both vss, so their strips can be joined instead of spaced
        # A narrow switch row would bring it right of the mirror's column, so it stops there
        x_inverter = tech.snap(min(-switches.width / 2 - INVERTER_GAP - inverter.width,
                                   p_mirror.column(0) - inverter.columns[-1]))
        p_inverter = place_row(self.top, inverter, x_inverter, y)
        # The isolation driver's nfet mirrors it on the right. Its outer columns are iso, which
        # stops at the nearest track, so its strips stay clear of the mirror's bias strip below
        driver = rows["driver_n"]
        p_driver = place_row(self.top, driver, tech.snap(-x_inverter - inverter.width), y)
        self.placed.update(mirror=p_mirror, switches=p_switch, inverter_n=p_inverter, driver_n=p_driver)
        shared = sd_tracks(p_switch, ["sl", "sp", "tail", "bias", "vss", "clkb"])
        switch_gates = gate_tracks(p_switch, ["clkb", "clk"])
        top = switch_gates["clk"] + TRACK_CLEAR
        self.blocks["tail"] = (bottom, self.ring("ring_tail", "ptap", inner, top))

        # The mirror core drew its strips to the shared tracks' heights
        for net in ("tail", "bias", "vss"):
            if (net, shared[net]) not in self.reached:
                raise ValueError(f"tail block: the mirror core's {net} track is not at the shared height")
        for placed in (p_switch, p_inverter):
            self.connect(placed, shared)
        for placed in (p_switch, p_inverter, p_driver):
            self.connect(placed, switch_gates, gates=True)

        # The driver's iso drain takes the sl level, which is free that far out
        iso_y = shared["sl"]
        self.connect(p_driver, {"vss": shared["vss"], "iso": iso_y})
        iso_reach = self.reached[("iso", iso_y)] + [self.riser_x["iso"]]
        self.track("iso", iso_y, min(iso_reach) - TRACK_END, max(iso_reach) + TRACK_END)

        # Join the inverter's vss strip to the mirror's, which runs beside it
        if inverter.diffusion_nets[-1] != "vss" or mirror.diffusion_nets[0] != "vss":
            raise ValueError("rows: the inverter's right column and the mirror's left column must both be vss")
        left, right = p_inverter.column(len(inverter.diffusion_nets) - 1), p_mirror.column(0)
        if 0 < right - left < STRIP_WIDTH + R("m1.2"):
            self.top.box("met1", left, shared["vss"] - VIA_REACH, right, p_inverter.y)

        # Strap the tail pads, which both tiers bring to one track from opposite sides
        tail_x = [p.column(i) for p in (p_mirror, p_switch) for i, n in enumerate(p.row.diffusion_nets)
                  if MIRROR_NETS.get(n, n) == "tail"]
        self.top.box("met1", min(tail_x) - STRIP_WIDTH / 2, shared["tail"] - VIA_REACH,
                     max(tail_x) + STRIP_WIDTH / 2, shared["tail"] + VIA_REACH)
        self.tracks_of([gates, shared, switch_gates])
        return self.blocks["tail"][1]

    def input_block(self, bottom: float) -> float:
        """The input quad, the library's common-centroid core, with its gate tracks one clearance inside the ring."""
        inner = bottom + devices.RING_TAP
        self.place_core(self.cores["input"], tech.snap(inner + TRACK_CLEAR + GATE_FIRST), {"s": "sp"})
        top = max(self.tracks["inn"]) + TRACK_CLEAR
        self.blocks["input"] = (bottom, self.ring("ring_input", "ptap", inner, top))
        return self.blocks["input"][1]

    def cross_block(self, bottom: float) -> float:
        """The library's cross-coupled core, M4 left of the axis and M3 right of it, so outn and outp each stay
        on their own side."""
        inner = bottom + devices.RING_TAP
        self.place_core(self.cores["cross"], tech.snap(inner + TRACK_CLEAR + TRACK_PITCH + SD_FIRST), {"s": "sl"})
        top = max(self.tracks["outn"]) + TRACK_CLEAR
        self.blocks["cross"] = (bottom, self.ring("ring_cross", "ptap", inner, top))
        return self.blocks["cross"][1]

    def pfet_block(self, bottom: float) -> float:
        m9, m10, inverter = self.rows["isolation_n"], self.rows["isolation_p"], self.rows["inverter_p"]
        inner = bottom + R("difftap.10") + devices.RING_TAP
        y = tech.snap(inner + TRACK_CLEAR + 3 * TRACK_PITCH + SD_FIRST)
        gap = PFET_GAP
        p_inverter = place_row(self.top, inverter, -inverter.width / 2, y)
        p_m9 = place_row(self.top, m9, tech.snap(-inverter.width / 2 - gap - m9.width), y)
        p_m10 = place_row(self.top, m10, tech.snap(inverter.width / 2 + gap), y)
        self.placed.update(inverter_p=p_inverter, isolation_n=p_m9, isolation_p=p_m10)
        # Cover the three rows with one implant, so the gaps between them hold no narrow slot
        enclosure = R("psd.5a")
        self.top.box("psdm", p_m9.x - enclosure, y - enclosure, p_m10.x + m10.width + enclosure,
                     y + m10.finger_width + enclosure)
        sd = sd_tracks(p_inverter, ["diff", "out", "clkb", "vdd"])
        gate_edge = max(p.gate_edge for p in (p_inverter, p_m9, p_m10))
        gates = {net: tech.snap(gate_edge + GATE_FIRST + i * TRACK_PITCH) for i, net in enumerate(["iso", "clk", "clkb"])}
        top = gates["clkb"] + TRACK_CLEAR
        self.blocks["pfet"] = (bottom, self.ring("ring_pfet", "ntap", inner, top))

        left = {"dn": sd["diff"], "outn": sd["out"], "clkb": sd["clkb"], "vdd": sd["vdd"]}
        right = {"dp": sd["diff"], "outp": sd["out"], "clkb": sd["clkb"], "vdd": sd["vdd"]}
        centre = {"iso": sd["diff"], "clkb": sd["clkb"], "vdd": sd["vdd"]}
        self.connect(p_m9, left)
        self.connect(p_m10, right)
        self.connect(p_inverter, centre)
        for placed in (p_inverter, p_m9, p_m10):
            self.connect(placed, gates, gates=True)

        # The driver's pfet drain sits between dn's and dp's tracks, and a riser on the
        # axis lifts it to the switches' gate track
        drains = self.reached[("iso", sd["diff"])]
        self.track("iso", sd["diff"], min(drains + [0.0]) - TRACK_END, max(drains + [0.0]) + TRACK_END)
        self.tracks_of([left, {"dp": sd["diff"], "outp": sd["out"]}, gates])
        self.wiring.riser("iso", 0.0, sd["diff"] - TRACK_END, gates["iso"] + TRACK_END)
        return self.blocks["pfet"][1]

    def resistor_params(self) -> ResistorArray:
        """The loads and the reference in one array: half the reference, RL2, RL1, the other half.

        RL1 is resistor A and RL2 resistor B, on the loads' shape, and the
        reference is resistor C on a shape of its own, so the three share the
        two dummies.
        """
        s = self.sizes
        if s.load.segments != 1:
            raise ValueError("sizes: each load is drawn as one segment")
        if s.reference.segments % 4 != 2:
            raise ValueError("sizes: the reference splits evenly about the axis with an odd count a half, "
                             "so its chain crosses under the loads")
        half = "C" * (s.reference.segments // 2)
        return ResistorArray(width=s.load.width, segment_length=s.load.segment_length, pattern=half + "BA" + half,
                             shapes=(("C", s.reference.width, s.reference.segment_length),))

    def resistor_block(self, bottom: float) -> float:
        """The library's resistor array, its segments' poly from base up, routed above and below it.

        The loads take vdd at their top heads and give the outputs at their
        bottom heads. The reference runs from vdd at its first segment's top
        to bias at its last segment's top.
        """
        params = self.resistor_params()
        core = resistors.array_core(self.layout, "resistors", params)
        reach = resistors.half_height(params)
        base = tech.snap(bottom + 1.2)
        centre = tech.snap(base + reach)
        self.top.place(core.cell, 0.0, centre)
        pins = {net: (pin.x, tech.snap(pin.y + centre)) for net, pin in core.pins.items()}
        high = base + 2 * reach
        self.dummy_resistors = [(width, 1) for width, _ in params.dummy_shapes()]

        vdd_y = tech.snap(high + 0.6)
        bias_y = tech.snap(vdd_y + TRACK_PITCH)
        self.blocks["resistor"] = (bottom, bias_y + 0.6)
        right = core.ties[-1][0] + params.dummy_shapes()[1][0] / 2
        reach_x = max(self.half + devices.RING_TAP + 0.2, right)

        def drop(net, y):
            # Run a pin's head up on met1 to a track and via up to it
            x, y_head = pins[net]
            self.top.box("met1", x - STRIP_WIDTH / 2, y_head - VIA_REACH, x + STRIP_WIDTH / 2, y + VIA_REACH)
            self.wiring.via1(x, y)

        # Loads and reference take vdd at their top heads, and the reference gives bias at its last
        for net in ("a1", "b1", "c1"):
            drop(net, vdd_y)
        drop("c2", bias_y)
        x = pins["c2"][0]
        self.track("bias", bias_y, min(x, self.riser_x["bias"]) - 0.3, max(x, self.riser_x["bias"]) + 0.3)

        # Outputs from the loads' bottom heads, where the array put its pins
        for pin, net in (("a2", "outp"), ("b2", "outn")):
            x, y = pins[pin]
            self.track(net, y, min(x, self.riser_x[net]) - 0.3, max(x, self.riser_x[net]) + 0.3)

        # Dummies on vss at both heads, which the array strapped
        for (x, _), (_, length), side in zip(core.ties, params.dummy_shapes(), (-1, 1)):
            for y in resistors.head_heights(length).values():
                riser_x = self.riser_x["vss"] * side
                self.track("vss", tech.snap(y + centre), min(x, riser_x) - 0.3, max(x, riser_x) + 0.3)
        self.track("vdd", vdd_y, -reach_x, reach_x)
        return self.blocks["resistor"][1]

    # Whole cell

    def build(self) -> db.Cell:
        self.make_rows()
        self.plan_width()
        y = 0.0
        y = self.tail_block(y) + SHARED_SIDE
        y = self.input_block(y) + SHARED_SIDE
        y = self.cross_block(y) + BLOCK_GAP
        y = self.pfet_block(y) + BLOCK_GAP
        y = self.resistor_block(y)
        self.output_block(y)
        self.draw_shields()
        self.draw_risers()
        self.draw_pins()
        return self.top.cell

    def output_block(self, bottom: float) -> None:
        """The output stage on top, turned half a turn so its inputs face the core, over a routing band.

        The stage's inputs sit off the axis, so outp takes a stub that matches the
        length of outn's longer run, to keep the two loads equal.
        """
        layout, cell, ports = output_stage.build(self.sizes.output, self.layout)
        box = cell.dbbox()
        band = [tech.snap(bottom - 0.6 + (i + 1) * TRACK_PITCH) for i in range(3)]
        clkb_y, outp_y, outn_y = band
        low = tech.snap(outn_y + TRACK_WIDTH / 2 + 0.4)
        centre = tech.snap(box.width() / 2)
        self.top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R180, nm(centre), nm(low + box.height()))))

        def placed(net):
            port = ports[net]
            return tech.snap(centre - port.x), tech.snap(low + box.height() - port.y)

        # Inputs, each from its core riser to a pad. outn runs further, so the riser to
        # outp's pad reaches down by the difference to balance the two loads.
        (outn_x, pad_y), (outp_x, _) = placed("outn"), placed("outp")
        outn_riser, outp_riser = -self.riser_x["outp"], self.riser_x["outp"]
        extra = (outn_x - outn_riser) - (outp_x - outp_riser)
        self.track("outn", outn_y, outn_riser - TRACK_END, outn_x + TRACK_END)
        self.track("outp", outp_y, outp_riser - TRACK_END, outp_x + TRACK_END)
        self.wiring.riser("outn", outn_x, outn_y - TRACK_END, pad_y)
        self.wiring.riser("outp", outp_x, tech.snap(outp_y - TRACK_END - extra * OUTP_BALANCE), pad_y)

        # Clock, from the left clkb riser. Its crossings load outn alone, so the track runs on
        # beside outp's track by enough to give outp the same coupling to clkb.
        clkb_x, clkb_port_y = placed("clkb")
        self.track("clkb", clkb_y, -self.riser_x["clkb"] - TRACK_END, tech.snap(outp_riser + CLKB_BESIDE_OUTP))
        self.wiring.riser("clkb", clkb_x, clkb_y - TRACK_END, clkb_port_y)

        # Supplies, vss from the ring riser below and vdd from the resistors' vdd track
        vss_x, vss_y = placed("vss")
        vdd_x, vdd_y = placed("vdd")
        self.stage_supplies = {"vss": (vss_x, vss_y), "vdd": (vdd_x, vdd_y)}
        self.wiring.riser("vdd", vdd_x, max(self.tracks["vdd"]) - TRACK_END, vdd_y)
        self.outputs = {net: placed(net) for net in ("q", "qb")}
        self.blocks["output"] = (bottom, low + box.height())

    def draw_shields(self) -> None:
        """vss tracks over the ring sides that the input block shares, between the input tracks and their neighbours.

        Without them the tail block's clk track coupled 0.25 fF more into inp than into inn,
        which moved the bitline split by about 4 mV at each clock edge.
        """
        for y in (self.blocks["tail"][1], self.blocks["input"][1]):
            self.track("vss", tech.snap(y - devices.RING_TAP / 2), tie=True)

    def inside(self, block: str, net: str) -> list[float]:
        low, high = self.blocks[block]
        return [y for y in self.tracks[net] if low <= y <= high]

    def draw_risers(self) -> None:
        w, x, reach = self.wiring, self.riser_x, 0.3
        spans = {
            "sp": (min(self.inside("tail", "sp")), max(self.inside("input", "sp"))),
            "sl": (min(self.inside("tail", "sl")), max(self.inside("cross", "sl"))),
            "dn": (min(self.inside("input", "dn")), max(self.tracks["dn"])),
            "dp": (min(self.inside("input", "dp")), max(self.tracks["dp"])),
            "inp": (min(self.tracks["inp"]), max(self.tracks["inp"])),
            "inn": (min(self.tracks["inn"]), max(self.tracks["inn"])),
            "outn": (min(self.inside("cross", "outn")), max(self.tracks["outn"])),
            "outp": (min(self.inside("cross", "outp")), max(self.tracks["outp"])),
            "clk": (min(self.tracks["clk"]), max(self.tracks["clk"])),
            "clkb": (min(self.tracks["clkb"]), max(self.tracks["clkb"])),
            "iso": (min(self.tracks["iso"]), max(self.tracks["iso"])),
            "bias": (min(self.tracks["bias"]), max(self.tracks["bias"])),
            "vdd": (min(self.tracks["vdd"]), max(self.tracks["vdd"])),
        }
        for net, (low, high) in spans.items():
            w.riser(net, x[net], low - reach, high + reach)
        for net in PAIRED:
            w.riser(net, -x[net], spans[net][0] - reach, spans[net][1] + reach)

        # Run vss over both sides of every p-tap ring and tie it at each ring's corners
        low = min(self.tracks["vss"] + [b for b, _ in self.ptap_rings])
        high = max(self.tracks["vss"])
        for side in (-1, 1):
            riser = side * x["vss"]
            w.riser("vss", riser, low, high + reach)
        stage_x, stage_y = self.stage_supplies["vss"]
        # Start above the top vss track, so only the ring riser drops a via2 there
        w.riser("vss", stage_x, high + TRACK_WIDTH / 2 + 0.05, stage_y)
        for side in (-1, 1):
            riser = side * x["vss"]
            for ring_bottom, ring_top in self.ptap_rings:
                for y in (ring_bottom + devices.RING_TAP / 2, ring_top - devices.RING_TAP / 2):
                    devices.via_stack(self.top, riser, y, "met1", "met3")

    def draw_pins(self) -> None:
        w, x, size = self.wiring, self.riser_x, RISER_WIDTH
        for net in ("inp", "inn"):
            w.pin(net, "met3", x[net], min(self.tracks[net]), size, size)
        w.pin("vdd", "met3", x["vdd"], max(self.tracks["vdd"]), size, size)
        for net, (x_pin, y_pin) in self.outputs.items():
            w.pin(net, "met3", x_pin, y_pin, size, size)
        w.pin("clk", "met3", x["clk"], min(self.tracks["clk"]), size, size)
        w.pin("vss", "met3", -x["vss"], self.ptap_rings[0][0] + devices.RING_TAP / 2, size, size)

        # Label the inner nets that the testbenches probe
        for net in ("outp", "outn", "dn", "dp", "sp", "sl", "tail", "bias"):
            track = next(t for t in w.tracks if t.net == net)
            self.top.label("met2_label", net, (track.left + track.right) / 2, (track.bottom + track.top) / 2)


def build(sizes: ComparatorSizes = COMPARATOR) -> tuple[db.Layout, db.Cell]:
    layout = ComparatorLayout(sizes)
    cell = layout.build()
    return layout.layout, cell
