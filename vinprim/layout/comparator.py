"""Comparator core layout"""

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout.wiring import (RISER_WIDTH, TRACK_PITCH, TRACK_WIDTH, Wiring, connect_columns,
                                   connect_gates, gate_tracks, place_row, sd_tracks)
from vinprim.sizes import COMPARATOR, ComparatorSizes

R = tech.rule

# Space from a row's diffusion to the inside of its ring
RING_MARGIN = 0.6
# Space between blocks, ring to ring
BLOCK_GAP = 0.9
# Riser columns, as multiples of the riser pitch from the axis
RISER_PITCH = 0.8


def unit_sequence(units: list[tuple[str, str, int]], outer: str) -> tuple[list[str], list[str]]:
    """Diffusion and gate nets of a row of units that share the outer net.

    Each unit is (gate net, inner net, fingers) with an even finger count,
    so it starts and ends on the outer net. A dummy finger at each end has
    every terminal on the outer net.
    """
    diffusion = [outer, outer]
    gates = [outer]
    for gate, inner, fingers in units:
        if fingers < 2 or fingers % 2:
            raise ValueError(f"units: {fingers} fingers on {gate}; a unit needs an even count to share {outer}")
        for i in range(fingers):
            gates.append(gate)
            diffusion.append(inner if i % 2 == 0 else outer)
    gates.append(outer)
    diffusion.append(outer)
    return diffusion, gates


def alternating(outer: str, inner: str, gate: str, fingers: int) -> tuple[list[str], list[str]]:
    """A plain transistor's row, outer net at the left end."""
    diffusion = [outer if i % 2 == 0 else inner for i in range(fingers + 1)]
    return diffusion, [gate] * fingers


# Distances from a row to its first track, and from a last track to the ring
SD_FIRST = 0.45
GATE_FIRST = 0.35
TRACK_CLEAR = 0.45


class ComparatorLayout:
    """The comparator core, drawn whole and mirror-symmetric about x = 0.

    Blocks from the bottom: tail (inverter n, mirror, switches), input quad,
    cross-coupled pair, pfets, resistor array. Each block routes on met2
    tracks, and met3 risers join the blocks.
    """

    def __init__(self, sizes: ComparatorSizes = COMPARATOR, name: str = "comparator"):
        self.sizes = sizes
        self.layout = db.Layout()
        self.layout.dbu = devices.DBU
        self.top = Canvas(self.layout, name)
        self.wiring = Wiring(self.top)
        self.tracks: dict[str, list[float]] = {}
        self.rings: list[tuple[str, float, float, float, float]] = []
        self.span = 0.0

    # Helpers

    def row(self, name, kind, mos, nets):
        return devices.finger_row(self.layout, name, kind, mos.finger_width, mos.length, nets[0], nets[1])

    def ring(self, name: str, kind: str, left: float, bottom: float, right: float, top: float) -> None:
        left, bottom, right, top = (tech.snap(v) for v in (left, bottom, right, top))
        ring = devices.guard_ring(self.layout, name, kind, tech.snap(right - left), tech.snap(top - bottom))
        self.top.place(ring.cell, left, bottom)
        self.rings.append((kind, left, bottom, right, top))
        self.span = max(self.span, right + devices.RING_TAP, -(left - devices.RING_TAP))

    def track(self, net: str, y: float, left: float, right: float) -> None:
        self.wiring.track(net, y, tech.snap(left), tech.snap(right))
        self.tracks.setdefault(net, []).append(y)

    def tie(self, y: float, ring_index: int) -> None:
        """Via from a met2 track down to both sides of a ring's met1."""
        _, left, _, right, _ = self.rings[ring_index]
        half = devices.RING_TAP / 2
        for x in (left - half, right + half):
            self.top.centered("via", x, y, R("via.1a"), R("via.1a"))

    # Blocks

    def tail_block(self, bottom: float) -> float:
        s = self.sizes
        if (s.track.finger_width, s.track.length) != (s.latch.finger_width, s.latch.length):
            raise ValueError("sizes: the track and latch switches share a row, so they need one finger shape")
        if (s.tail.finger_width, s.tail.length) != (s.bias.finger_width, s.bias.length):
            raise ValueError("sizes: the tail and bias devices share a row, so they need one finger shape")
        inv = self.row("inverter_n", "nfet_01v8", s.inverter_n, alternating("vss", "clkb", "clk", s.inverter_n.fingers))
        mirror = self.row("mirror", "nfet_01v8", s.tail, unit_sequence(
            [("bias", "tail", s.tail.fingers // 2), ("bias", "bias", s.bias.fingers),
             ("bias", "tail", s.tail.fingers // 2)], "vss"))
        switches = self.row("switches", "nfet_01v8", s.track, unit_sequence(
            [("clkb", "sp", s.track.fingers // 2), ("clk", "sl", s.latch.fingers),
             ("clkb", "sp", s.track.fingers // 2)], "tail"))

        # Inverter row, its sources and drain below
        inner = bottom + devices.RING_TAP
        y = inner + TRACK_CLEAR + TRACK_PITCH + SD_FIRST
        p_inv = place_row(self.top, inv, -inv.width / 2, tech.snap(y))
        inv_sd = sd_tracks(p_inv, ["clkb", "vss"])

        # Gate tracks shared by the inverter and the flipped mirror
        gates = gate_tracks(p_inv, ["clk", "bias"])
        reach = mirror.pad_top - mirror.finger_width
        y = gates["bias"] + GATE_FIRST + reach
        p_mirror = place_row(self.top, mirror, -mirror.width / 2, tech.snap(y), flip=True)

        # Source and drain tracks shared by the mirror and the switches
        y = p_mirror.top + 2 * SD_FIRST + 4 * TRACK_PITCH
        p_switch = place_row(self.top, switches, -switches.width / 2, tech.snap(y))
        shared = sd_tracks(p_switch, ["sl", "sp", "tail", "bias", "vss"])
        switch_gates = gate_tracks(p_switch, ["clkb", "clk"])
        top = switch_gates["clk"] + TRACK_CLEAR

        half = max(r.width for r in (inv, mirror, switches)) / 2 + RING_MARGIN
        self.ring("ring_tail", "ptap", -half, inner, half, top)
        ring = len(self.rings) - 1
        self.blocks["tail"] = (bottom, top + devices.RING_TAP)

        connect_columns(self.wiring, p_inv, inv_sd)
        connect_gates(self.wiring, p_inv, gates)
        connect_gates(self.wiring, p_mirror, gates)
        connect_columns(self.wiring, p_mirror, shared)
        connect_columns(self.wiring, p_switch, shared)
        connect_gates(self.wiring, p_switch, switch_gates)
        # Strap the tail pads, which both rows bring to one track from opposite sides
        tail_x = [p.column(i) for p in (p_mirror, p_switch) for i, n in enumerate(p.row.diffusion_nets) if n == "tail"]
        self.top.box("met1", min(tail_x) - 0.13, shared["tail"] - 0.16, max(tail_x) + 0.13, shared["tail"] + 0.16)
        for group in (inv_sd, gates, shared, switch_gates):
            for net, y in group.items():
                self.pending_tracks.append((net, y, half, ring))
        return top + devices.RING_TAP

    def input_block(self, bottom: float) -> float:
        s = self.sizes
        unit = s.input_pair.fingers // 2
        upper = self.row("quad_upper", "nfet_01v8", s.input_pair, unit_sequence(
            [("inp", "dn", unit), ("inn", "dp", unit)], "sp"))
        lower = self.row("quad_lower", "nfet_01v8", s.input_pair, unit_sequence(
            [("inn", "dp", unit), ("inp", "dn", unit)], "sp"))

        inner = bottom + devices.RING_TAP
        reach = lower.pad_top - lower.finger_width
        y = inner + TRACK_CLEAR + TRACK_PITCH + GATE_FIRST + reach
        p_lower = place_row(self.top, lower, -lower.width / 2, tech.snap(y), flip=True)
        low_gates = gate_tracks(p_lower, ["inn", "inp"])
        # The rows cross dn and dp column by column, so each keeps its own tracks
        low_sd = sd_tracks(p_lower, ["dp", "sp", "dn"])
        y = low_sd["dn"] + TRACK_PITCH + 2 * TRACK_PITCH + SD_FIRST
        p_upper = place_row(self.top, upper, -upper.width / 2, tech.snap(y))
        high_sd = sd_tracks(p_upper, ["dn", "sp", "dp"])
        high_gates = gate_tracks(p_upper, ["inp", "inn"])
        top = high_gates["inn"] + TRACK_CLEAR

        half = max(upper.width, lower.width) / 2 + RING_MARGIN
        self.ring("ring_input", "ptap", -half, inner, half, top)
        ring = len(self.rings) - 1
        self.blocks["input"] = (bottom, top + devices.RING_TAP)

        connect_gates(self.wiring, p_lower, low_gates)
        connect_columns(self.wiring, p_lower, low_sd)
        connect_columns(self.wiring, p_upper, high_sd)
        connect_gates(self.wiring, p_upper, high_gates)
        for group in (low_gates, low_sd, high_sd, high_gates):
            for net, y in group.items():
                self.pending_tracks.append((net, y, half, ring))
        return top + devices.RING_TAP

    def cross_block(self, bottom: float) -> float:
        s = self.sizes
        unit = s.cross_pair.fingers // 2
        # M4 drains outn and M3 drains outp, each gate on the other's drain, as ABAB
        pair = self.row("cross", "nfet_01v8", s.cross_pair, unit_sequence(
            [("outp", "outn", unit), ("outn", "outp", unit)] * 2, "sl"))
        inner = bottom + devices.RING_TAP
        y = inner + TRACK_CLEAR + 2 * TRACK_PITCH + SD_FIRST
        p_pair = place_row(self.top, pair, -pair.width / 2, tech.snap(y))
        sd = sd_tracks(p_pair, ["outn", "outp", "sl"])
        gates = gate_tracks(p_pair, ["outp", "outn"])
        top = gates["outn"] + TRACK_CLEAR

        half = pair.width / 2 + RING_MARGIN
        self.ring("ring_cross", "ptap", -half, inner, half, top)
        ring = len(self.rings) - 1
        self.blocks["cross"] = (bottom, top + devices.RING_TAP)

        connect_columns(self.wiring, p_pair, sd)
        connect_gates(self.wiring, p_pair, gates)
        for group in (sd, gates):
            for net, y in group.items():
                self.pending_tracks.append((net, y, half, ring))
        return top + devices.RING_TAP

    def pfet_block(self, bottom: float) -> float:
        s = self.sizes
        # M10 is drawn as the mirror image of M9
        m9_nets = alternating("dn", "outn", "clk", s.isolation.fingers)
        m10_nets = ([{"dn": "dp", "outn": "outp"}[n] for n in reversed(m9_nets[0])], m9_nets[1])
        m9 = self.row("isolation_n", "pfet_01v8", s.isolation, m9_nets)
        m10 = self.row("isolation_p", "pfet_01v8", s.isolation, m10_nets)
        inv = self.row("inverter_p", "pfet_01v8", s.inverter_p, alternating("vdd", "clkb", "clk", s.inverter_p.fingers))

        inner = bottom + devices.RING_TAP + devices.R("difftap.10")
        y = inner + TRACK_CLEAR + 3 * TRACK_PITCH + SD_FIRST
        y = tech.snap(y)
        gap = 1.0
        p_inv = place_row(self.top, inv, -inv.width / 2, y)
        p_m9 = place_row(self.top, m9, tech.snap(-inv.width / 2 - gap - m9.width), y)
        p_m10 = place_row(self.top, m10, tech.snap(inv.width / 2 + gap), y)
        sd = sd_tracks(p_inv, ["diff", "out", "clkb", "vdd"])
        gate_edge = max(p.gate_edge for p in (p_inv, p_m9, p_m10))
        clk_y = tech.snap(gate_edge + GATE_FIRST)
        top = clk_y + TRACK_CLEAR

        half = p_m10.right + RING_MARGIN
        self.ring("ring_pfet", "ntap", -half, inner, half, top)
        ring = len(self.rings) - 1
        self.blocks["pfet"] = (bottom, top + devices.RING_TAP + devices.R("difftap.10"))

        left_tracks = {"dn": sd["diff"], "outn": sd["out"], "clkb": sd["clkb"], "vdd": sd["vdd"]}
        right_tracks = {"dp": sd["diff"], "outp": sd["out"], "clkb": sd["clkb"], "vdd": sd["vdd"]}
        connect_columns(self.wiring, p_m9, left_tracks)
        connect_columns(self.wiring, p_m10, right_tracks)
        connect_columns(self.wiring, p_inv, left_tracks)
        for placed in (p_inv, p_m9, p_m10):
            connect_gates(self.wiring, placed, {"clk": clk_y})

        # Split the pair's tracks at the axis
        outer = half + devices.RING_TAP + 0.2
        middle = 0.4
        for y_track, left_net, right_net in ((sd["diff"], "dn", "dp"), (sd["out"], "outn", "outp")):
            self.track(left_net, y_track, -outer, -middle)
            self.track(right_net, y_track, middle, outer)
        self.pending_tracks.append(("clkb", sd["clkb"], half, ring))
        self.pending_tracks.append(("vdd", sd["vdd"], half, ring))
        self.pending_tracks.append(("clk", clk_y, half, ring))
        self.tie(sd["vdd"], ring)
        return self.blocks["pfet"][1]

    def resistor_block(self, bottom: float) -> float:
        s = self.sizes
        if (s.load.width, s.load.segment_length) != (s.reference.width, s.reference.segment_length):
            raise ValueError("sizes: the loads and the reference share one array, so they need one segment shape")
        if s.load.segments != 1:
            raise ValueError("sizes: each load is drawn as one segment")
        if s.reference.segments % 2:
            raise ValueError("sizes: the reference splits evenly about the axis, so it needs an even segment count")
        segment = devices.res_high_po(self.layout, "res_segment", s.load.width, s.load.segment_length)
        width = s.load.width
        pitch = tech.snap(width + 0.6)
        half_count = s.reference.segments // 2
        # Left to right: dummy, rb0 to rb(n/2 - 1), RL2, RL1, the rest of rb, dummy
        chain = [f"rb{i}" for i in range(s.reference.segments)]
        names = ["dummy_left"] + chain[:half_count] + ["rl2", "rl1"] + chain[half_count:] + ["dummy_right"]
        count = len(names)
        xs = [tech.snap((i - (count - 1) / 2) * pitch) for i in range(count)]
        centre = tech.snap(bottom + 1.2 + segment.pitch_height / 2)
        for x in xs:
            self.top.place(segment.cell, x, centre)
        extent = segment.pitch_height / 2
        devices.resistor_markers(self.top, xs[0] - width / 2, centre - extent, xs[-1] + width / 2, centre + extent)

        heads = {"bottom": centre - s.load.segment_length / 2 - segment.head / 2,
                 "top": centre + s.load.segment_length / 2 + segment.head / 2}
        above = [tech.snap(centre + extent + 0.6 + i * TRACK_PITCH) for i in range(3)]
        below = tech.snap(centre - extent - 0.6)
        vdd_y, cross_high, bias_y = above
        self.blocks["resistor"] = (bottom, bias_y + 0.6)
        position = dict(zip(names, xs))

        def drop(name, end, y):
            # Run the head's met1 out to a track and via up to it
            x, y_head = position[name], heads[end]
            self.top.box("met1", x - 0.13, min(y_head, y - 0.16), x + 0.13, max(y_head, y + 0.16))
            self.wiring.via1(x, y)

        def bridge(first, second, end):
            y_head = heads[end]
            self.top.box("met1", position[first], y_head - 0.5, position[second], y_head + 0.5)

        # Loads, vdd at the top and the outputs at the bottom
        drop("rl1", "top", vdd_y)
        drop("rl2", "top", vdd_y)
        for name, net in (("rl1", "outp"), ("rl2", "outn")):
            x, y = position[name], heads["bottom"]
            self.wiring.via1(x, y)
            self.track(net, y, min(x, self.riser_x[net]) - 0.3, max(x, self.riser_x[net]) + 0.3)

        # Reference chain from vdd at rb0 to bias at the last segment
        drop(chain[0], "top", vdd_y)
        end = "bottom"
        for first, second in zip(chain, chain[1:]):
            if second == chain[half_count]:
                y = below if end == "bottom" else cross_high
                drop(first, end, y)
                drop(second, end, y)
                self.track("rb_cross", y, position[first] - 0.3, position[second] + 0.3)
            else:
                bridge(first, second, end)
            end = "top" if end == "bottom" else "bottom"
        drop(chain[-1], end, bias_y if end == "top" else below)
        y = bias_y if end == "top" else below
        self.track("bias", y, position[chain[-1]] - 0.3, self.riser_x["bias"] + 0.3)

        # Dummies on vss at both heads
        for name, side in (("dummy_left", -1), ("dummy_right", 1)):
            x = position[name]
            for y in heads.values():
                self.wiring.via1(x, y)
                riser_x = self.riser_x["vss"] * side
                self.track("vss", y, min(x, riser_x) - 0.3, max(x, riser_x) + 0.3)
        reach = max(self.riser_x["vdd"], -position[chain[0]]) + 0.3
        self.track("vdd", vdd_y, -reach, reach)
        self.array_half = xs[-1] + width / 2 + 0.2
        return self.blocks["resistor"][1]

    def build(self) -> db.Cell:
        self.blocks = {}
        self.pending_tracks = []
        y = 0.0
        y = self.tail_block(y) + BLOCK_GAP
        y = self.input_block(y) + BLOCK_GAP
        y = self.cross_block(y) + BLOCK_GAP
        y = self.pfet_block(y) + BLOCK_GAP

        # Riser columns, inner ones by slot and outer ones past the widest ring
        edge = max(self.span, self.array_estimate()) + 0.6
        self.riser_x = {"sp": 0.0, "sl": RISER_PITCH, "dn": -2 * RISER_PITCH, "dp": 2 * RISER_PITCH,
                        "outn": -3 * RISER_PITCH, "outp": 3 * RISER_PITCH, "inp": -3 * RISER_PITCH,
                        "inn": 3 * RISER_PITCH, "vdd": 4 * RISER_PITCH, "clk": -edge,
                        "clkb": -(edge + RISER_PITCH), "bias": edge, "vss": edge + 2 * RISER_PITCH}
        self.resistor_block(y)
        self.draw_tracks()
        self.draw_risers()
        return self.top.cell

    def array_estimate(self) -> float:
        s = self.sizes
        count = s.reference.segments + 4
        return count * (s.load.width + 0.6) / 2

    def draw_tracks(self) -> None:
        """Draw every block track across its ring, out to an edge riser where its net has one."""
        reach = 0.2
        for net, y, half, ring in self.pending_tracks:
            left, right = -half - devices.RING_TAP - reach, half + devices.RING_TAP + reach
            if net in ("clk", "clkb"):
                left = min(left, self.riser_x[net] - 0.3)
            if net == "bias":
                right = max(right, self.riser_x[net] + 0.3)
            if net == "vss":
                left, right = -self.riser_x["vss"] - 0.3, self.riser_x["vss"] + 0.3
            self.track(net, y, left, right)
            if net in ("vss", "vdd"):
                self.tie(y, ring)

    def first(self, net: str) -> float:
        return min(self.tracks[net])

    def last(self, net: str) -> float:
        return max(self.tracks[net])

    def draw_risers(self) -> None:
        w = self.wiring
        x = self.riser_x
        blocks = self.blocks
        reach = 0.3
        inside = lambda block, net: [y for y in self.tracks[net] if blocks[block][0] <= y <= blocks[block][1]]

        w.riser("sp", x["sp"], min(inside("tail", "sp")) - reach, max(inside("input", "sp")) + reach)
        for sign in (-1, 1):
            w.riser("sl", sign * x["sl"], min(inside("tail", "sl")) - reach, max(inside("cross", "sl")) + reach)
            w.riser("vdd", sign * x["vdd"], min(inside("pfet", "vdd")) - reach, self.last("vdd") + reach)
            w.riser("vss", sign * x["vss"], self.first("vss") - reach, self.last("vss") + reach)
        for net in ("dn", "dp"):
            w.riser(net, x[net], min(inside("input", net)) - reach, self.last(net) + reach)
        for net in ("inp", "inn"):
            w.riser(net, x[net], self.first(net) - reach, self.last(net) + reach)
        for net in ("outn", "outp"):
            w.riser(net, x[net], min(inside("cross", net)) - reach, self.last(net) + reach)
        for net in ("clk", "clkb", "bias"):
            w.riser(net, x[net], self.first(net) - reach, self.last(net) + reach)

        # Pins on the risers, inner nets labelled on their tracks
        size = RISER_WIDTH
        for net in ("inp", "inn", "outp", "outn"):
            w.pin(net, "met3", x[net], self.first(net) if net.startswith("in") else self.last(net), size, size)
        w.pin("clk", "met3", x["clk"], self.first("clk"), size, size)
        w.pin("vdd", "met3", -x["vdd"], self.last("vdd"), size, size)
        w.pin("vss", "met3", -x["vss"], self.first("vss"), size, size)
        for net in ("dn", "dp", "sp", "sl", "tail", "bias"):
            track = next(t for t in w.tracks if t.net == net)
            self.top.label("met2_label", net, (track.left + track.right) / 2, (track.bottom + track.top) / 2)


def build(sizes: ComparatorSizes = COMPARATOR) -> tuple[db.Layout, db.Cell]:
    layout = ComparatorLayout(sizes)
    cell = layout.build()
    return layout.layout, cell
