#!/usr/bin/env python3
"""Guard ring rule"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vinprim import tech

# Width of a ring's side, within which its contacts must lie
SIDE = 0.34
CONDUCTORS = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
LABELS = ("li_label", "met1_label", "met2_label", "met3_label")
PAIR_GATES = {"inp", "inn"}
OUTPUTS = {"outp", "outn"}
RING_NET = "vss"

# Ring polarities: tap implant, whether the tap sits in an n-well, its net and its least opening
POLARITIES = {
    "p-tap": ("psdm", False, "vss", tech.rule("difftap.3")),
    "n-tap": ("nsdm", True, "vdd", tech.rule("nwell.1")),
}

# What a layout must hold where its labels name these nets, so that a cell whose devices were
# lost fails instead of passing with nothing to judge
DEMANDS = {
    "input pair": PAIR_GATES,
    "cross-coupled pair": OUTPUTS,
    "diode-connected finger": {"in"},
    "resistor row": {"a1", "a2"},
}


class RuleError(Exception):
    """The layout cannot be judged."""


@dataclass
class Pair:
    kind: str
    gates: db.Region


@dataclass
class Verdict:
    pair: Pair
    guarded: bool
    reason: str


@dataclass
class Ring:
    """One ring opening, or one bay of a tap polygon that leaves a ring open."""

    kind: str
    box: db.DBox
    opening: db.Region
    fault: str = ""
    bay: bool = False

    @property
    def closed(self) -> bool:
        return not self.fault


@dataclass
class Row:
    """A judged device row, its devices in order, and the ends that lack a dummy."""

    kind: str
    box: db.DBox
    devices: list
    missing: list[str] = field(default_factory=list)


def read(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    known = set(tech.LAYERS.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known:
            raise RuleError(f"{path}: unexpected layer {info.layer}/{info.datatype}")
    labelled = {layout.layer(*tech.layer(name)) for name in LABELS}
    for index in layout.layer_indexes():
        if index in labelled:
            continue
        for shape in tops[0].begin_shapes_rec(index).each():
            if shape.shape().is_text():
                raise RuleError(f"{path}: unexpected label {shape.shape().text.string!r} "
                                f"on layer {layout.get_info(index)}")
    # Flatten the cell, so a child placed without wiring still lands in the one circuit at its place
    tops[0].flatten(True)
    layout.update()
    return layout, tops[0]


class Extracted:
    """Devices and nets of a layout from KLayout's own netlist extraction."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def drawn(name):
            return l2n.make_layer(layout.layer(*tech.layer(name)), name)

        self.layers = {name: drawn(name) for name in CONDUCTORS}
        nwell, nsdm, psdm = drawn("nwell"), drawn("nsdm"), drawn("psdm")
        self.implants = {"nsdm": nsdm, "psdm": psdm, "nwell": nwell}
        self.markers = drawn("rpm")
        # Cut the resistor bodies out of poly, so a res_high_po does not join its two ends
        bodies = self.layers["poly"] & drawn("poly_res")
        self.layers["poly"] = self.layers["poly"] - bodies
        l2n.register(self.layers["poly"], "poly_wire")
        l2n.register(bodies, "res_body")
        self.bodies = bodies
        self.nsd = (self.layers["diff"] & nsdm) - nwell
        self.gate = self.layers["poly"] & self.nsd
        self.layers["sd"] = self.nsd - self.gate
        self.ptap = (self.layers["tap"] & psdm) - nwell
        l2n.register(self.nsd, "nsd")
        l2n.register(self.gate, "gate")
        l2n.register(self.layers["sd"], "sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                            {"SD": self.layers["sd"], "G": self.gate, "P": self.layers["poly"]})
        l2n.extract_devices(db.DeviceExtractorResistor("res_high_po", 1.0),
                            {"R": bodies, "C": self.layers["poly"]})
        labels = [l2n.make_text_layer(layout.layer(*tech.layer(name)), name) for name in LABELS]
        self.labels = {text.string for layer in labels for text in layer.each()}

        for layer in self.layers.values():
            l2n.connect(layer)
        stack = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(self.layers[lower], self.layers[upper])
        for name in ("sd", "poly", "tap"):
            l2n.connect(self.layers[name], self.layers["licon"])
        for metal, text in zip(("li", "met1", "met2", "met3"), labels):
            l2n.connect(self.layers[metal], text)
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.netlist.flatten()
        self.circuit = next(self.netlist.each_circuit_top_down())
        self.cuts = {name: self.layers[name].dup().flatten() for name in ("licon", "mcon", "met1")}

    def fingers(self):
        """(source, gate, drain) net names and the gate's middle, in um, of every nfet finger."""
        for device, nets in self.devices("nfet"):
            yield [name for name, _ in nets], device.trans.disp

    def devices(self, kind: str):
        """Each device of a kind with (name, cluster) of every terminal's net, so that two nets of
        one name stay apart."""
        for device in self.circuit.each_device():
            if device.device_class().name != kind:
                continue
            nets = []
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets.append(((net.expanded_name() or "", net.cluster_id) if net else ("", None)))
            yield device, nets

    def net_at(self, layer: str, point: db.DPoint) -> str:
        net = self.l2n.probe_net(self.layers[layer], point)
        return (net.expanded_name() if net else "") or ""

    def point(self, value: db.DPoint) -> db.Point:
        return db.Point(round(value.x / self.layout.dbu), round(value.y / self.layout.dbu))


def is_cross(source: str, gate: str, drain: str) -> bool:
    """A finger of the cross-coupled pair, its gate on one output and its source or drain on the other."""
    return gate in OUTPUTS and bool((OUTPUTS - {gate}) & {source, drain})


def holds(region: db.Region, point: db.Point) -> bool:
    return any(polygon.inside(point) for polygon in region.each())


def find_pairs(extracted: Extracted) -> list[Pair]:
    """The input pair by its gates on inp and inn, the cross-coupled pair by its drains on outp and outn."""
    groups = {"input pair": [], "cross-coupled pair": []}
    for (source, gate, drain), point in extracted.fingers():
        if gate in PAIR_GATES:
            groups["input pair"].append(point)
        elif is_cross(source, gate, drain):
            groups["cross-coupled pair"].append(point)
    pairs = []
    for kind, points in groups.items():
        if not points:
            continue
        # Take the gate shapes under each finger's centre
        marks = db.Region([db.Box(extracted.point(p), extracted.point(p) + db.Vector(1, 1)) for p in points])
        gates = db.Region(list(extracted.gate.interacting(marks).each()))
        # Refuse a pair whose gates were not found, which would otherwise lie inside any ring
        if gates.count() != len(points):
            raise RuleError(f"{gates.count()} gate shapes found for the {len(points)} fingers of the {kind}")
        pairs.append(Pair(kind, gates))
    return pairs


# Rings

def inner_point(region: db.Region) -> db.Point:
    """A point inside the first polygon of a region."""
    polygon = next(region.each())
    for piece in polygon.decompose_trapezoids():
        centre = piece.bbox().center()
        if polygon.inside(centre):
            return centre
    raise RuleError(f"no inner point found in {polygon}")


def side_fault(extracted: Extracted, body: db.Polygon, hole: db.Polygon) -> str:
    """Why a ring opening lacks licon and mcon under met1 on one of its sides, or nothing."""
    side = round(SIDE / extracted.layout.dbu)
    opening = db.Region(hole)
    ring = db.Region(body)
    for edge in hole.each_edge():
        # Take the band beside this edge alone, so a neighbouring side's cuts do not count for it
        box = edge.bbox()
        across = (0, side) if box.height() == 0 else (side, 0) if box.width() == 0 else (side, side)
        strip = (db.Region(box.enlarged(*across)) - opening) & ring
        if strip.is_empty() or (extracted.cuts["licon"] & strip).is_empty() \
                or (extracted.cuts["mcon"] & strip & extracted.cuts["met1"]).is_empty():
            return f"the ring side at {edge.to_dtype(extracted.layout.dbu)} has no contact to met1"
    return ""


def find_rings(extracted: Extracted) -> list[Ring]:
    """Every opening of a merged tap polygon, judged, and every bay that leaves one open.

    Rings are counted by openings, not by polygons, because rings that share a side merge into one
    polygon with several holes. What this cannot see: a ring with two opposite sides gone leaves
    two plain strips with neither a hole nor a bay, and a ring deleted whole leaves nothing to
    count. The pairs' unguarded figure still catches both around a pair, but not around a mirror
    or an array. A side is judged on one licon and one mcon under met1 anywhere along it, so
    sparse contacts pass.
    """
    dbu = extracted.layout.dbu
    tap = extracted.layers["tap"]
    rings = []
    for kind, (implant, in_well, net, least) in POLARITIES.items():
        well = extracted.implants["nwell"]
        region = (tap & extracted.implants[implant]) & well if in_well else (tap & extracted.implants[implant]) - well
        region = region.dup().flatten().merged()
        least = round(least / dbu)
        for polygon in region.each():
            # Judge each opening on its sides' contacts and on the net of its tap
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                fault = side_fault(extracted, polygon, hole)
                if not fault:
                    probed = extracted.net_at("tap", inner_point(db.Region(polygon)).to_dtype(dbu))
                    if probed != net:
                        fault = f"the ring is on {probed or 'no named net'}, not {net}"
                rings.append(Ring(kind, hole.bbox().to_dtype(dbu), db.Region(hole), fault))

            # A bay is a notch of the bounding box at least one opening wide and high that reaches
            # its outline, which is what a ring with a missing side or a gap leaves
            outline = polygon.bbox()
            for bay in (db.Region(outline) - db.Region(polygon)).merged().each():
                box = bay.bbox()
                reaches = box.left == outline.left or box.right == outline.right \
                    or box.bottom == outline.bottom or box.top == outline.top
                if reaches and box.width() >= least and box.height() >= least:
                    where = box.to_dtype(dbu)
                    rings.append(Ring(kind, where, db.Region(bay),
                                      f"a {where.width():.3f} x {where.height():.3f} um bay reaches "
                                      "the outline of the tap", bay=True))
    return rings


def judge(extracted: Extracted, pair: Pair, rings: list[Ring] | None = None) -> Verdict:
    """Whether one opening of a closed p-tap ring holds every gate of the pair, contacted on every side, on vss."""
    rings = find_rings(extracted) if rings is None else rings
    reasons = []
    for ring in rings:
        if ring.kind != "p-tap" or ring.bay or not (pair.gates - ring.opening).is_empty():
            continue
        if ring.closed:
            return Verdict(pair, True, f"inside a closed, contacted p-tap ring on {RING_NET}")
        reasons.append(ring.fault)
    if not reasons:
        reasons.append("no closed p-tap ring holds all its gates")
    return Verdict(pair, False, "; ".join(reasons))


# Rows

def is_dummy(nets) -> bool:
    clusters = {cluster for _, cluster in nets}
    return len(clusters) == 1 and None not in clusters


def holds_pair_device(nets) -> bool:
    """A finger of the input pair, of the cross-coupled pair, or a diode that is not a dummy."""
    (source, source_id), (gate, gate_id), (drain, drain_id) = nets
    if gate in PAIR_GATES or is_cross(source, gate, drain):
        return True
    return is_diode(nets)


def is_diode(nets) -> bool:
    (_, source), (_, gate), (_, drain) = nets
    return gate is not None and gate in (source, drain) and not is_dummy(nets)


def ends(row: Row, first, last, vertical: bool = False) -> None:
    names = ("bottom", "top") if vertical else ("left", "right")
    for name, device in zip(names, (first, last)):
        if not is_dummy(device[1]):
            row.missing.append(name)


def mos_rows(extracted: Extracted) -> list[Row]:
    """Each diffusion strip that holds a pair or mirror device, its fingers in order along it."""
    dbu = extracted.layout.dbu
    strips = list(extracted.nsd.dup().flatten().merged().each())
    by_strip = {index: [] for index in range(len(strips))}
    for device, nets in extracted.devices("nfet"):
        centre = extracted.point(device.trans.disp)
        for index, strip in enumerate(strips):
            if strip.inside(centre):
                by_strip[index].append((device.trans.disp, nets))
                break
    rows = []
    for index, fingers in by_strip.items():
        if not any(holds_pair_device(nets) for _, nets in fingers):
            continue
        box = strips[index].bbox()
        vertical = box.height() > box.width()
        fingers.sort(key=lambda finger: (finger[0].y, finger[0].x) if vertical else (finger[0].x, finger[0].y))
        row = Row("nfet", box.to_dtype(dbu), fingers)
        ends(row, fingers[0], fingers[-1], vertical)
        rows.append(row)
    return rows


def resistor_rows(extracted: Extracted, rings: list[Ring]) -> list[Row]:
    """The res_high_po segments under each array marker, or else in one ring opening, in order along x."""
    markers = list(extracted.markers.dup().flatten().merged().each())
    openings = [ring for ring in rings if not ring.bay]
    groups: dict[tuple, list] = {}
    for number, (device, nets) in enumerate(extracted.devices("res_high_po")):
        centre = extracted.point(device.trans.disp)
        key = next((("marker", index) for index, marker in enumerate(markers) if marker.inside(centre)), None)
        if key is None:
            key = next((("ring", index) for index, ring in enumerate(openings) if holds(ring.opening, centre)),
                       ("alone", number))
        groups.setdefault(key, []).append((device.trans.disp, nets))
    bodies = extracted.bodies.dup().flatten()
    rows = []
    for segments in groups.values():
        segments.sort(key=lambda segment: (segment[0].x, segment[0].y))
        marks = db.Region([db.Box(extracted.point(centre), extracted.point(centre) + db.Vector(1, 1))
                           for centre, _ in segments])
        box = bodies.interacting(marks).bbox().to_dtype(extracted.layout.dbu)
        row = Row("res_high_po", box, segments)
        ends(row, segments[0], segments[-1])
        rows.append(row)
    return rows


NETS = {"input pair": PAIR_GATES, "cross-coupled pair": OUTPUTS}


@dataclass
class Result:
    cell: str
    verdicts: list[Verdict]
    rings: list[Ring]
    rows: list[Row]


def subcircuits(text: str) -> dict[str, str]:
    """The body of each subcircuit of a netlist, in lower case, by name."""
    bodies = {}
    # Drop comments, so a net named only in a comment does not count
    lines = [line.split("$")[0] for line in text.lower().splitlines() if not line.lstrip().startswith("*")]
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", "\n".join(lines), re.M | re.S):
        bodies[match.group(1)] = match.group(2)
    if not bodies:
        raise RuleError("the netlist defines no subcircuit")
    return bodies


def found_kinds(pairs: list[Pair], rows: list[Row]) -> set[str]:
    kinds = {pair.kind for pair in pairs}
    if any(row.kind == "res_high_po" for row in rows):
        kinds.add("resistor row")
    if any(is_diode(nets) for row in rows if row.kind == "nfet" for _, nets in row.devices):
        kinds.add("diode-connected finger")
    return kinds


def check_all(path: Path, netlist: dict[str, str] | None = None) -> Result:
    """The top cell's name, a verdict for each pair, each ring and each judged row."""
    layout, top = read(path)
    try:
        extracted = Extracted(layout, top)
    except RuntimeError as error:
        raise RuleError(f"{path}: extraction failed ({error})") from None
    pairs = find_pairs(extracted)
    rings = find_rings(extracted)
    rows = mos_rows(extracted) + resistor_rows(extracted, rings)
    if not pairs and not rings and not rows:
        raise RuleError(f"{path}: no guard ring, no pair and no row of a pair, mirror or resistor array found")

    # Refuse a layout whose labels promise devices that were not found
    kinds = found_kinds(pairs, rows)
    for kind, nets in DEMANDS.items():
        named = sorted(nets & extracted.labels)
        if named and kind not in kinds:
            raise RuleError(f"{path}: labels {', '.join(named)} but holds no {kind}")

    # The extracted netlist of the same cell, where it defines that cell, must hold the nets
    # that mark each pair
    if netlist is not None and top.name.lower() in netlist:
        words = set(re.findall(r"[A-Za-z_]\w*", netlist[top.name.lower()]))
        for pair in pairs:
            missing = sorted(NETS[pair.kind] - words)
            if missing:
                raise RuleError(f"{path}: the netlist of {top.name} has no net {', '.join(missing)} of the {pair.kind}")
    return Result(top.name, [judge(extracted, pair, rings) for pair in pairs], rings, rows)


def check(path: Path, netlist: dict[str, str] | None = None) -> tuple[str, list[Verdict]]:
    """The top cell's name and a verdict for each pair found in it."""
    result = check_all(path, netlist)
    return result.cell, result.verdicts


def describe_row(row: Row) -> str:
    noun = "fingers" if row.kind == "nfet" else "segments"
    where = f"{row.kind} row of {len(row.devices)} {noun} at {row.box}"
    if not row.missing:
        return f"{where}, a dummy at each end"
    return f"{where} MISSING its {' and '.join(row.missing)} dummy"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Require a closed, contacted p-tap ring on vss around every pair, "
                                                 "every guard ring closed and contacted on its net, and a dummy at "
                                                 "each end of every pair, mirror and resistor row.")
    parser.add_argument("gds", type=Path, nargs="+", help="layouts to check, one top cell each")
    parser.add_argument("--netlist", type=Path, help="extracted netlist that must hold each pair's nets")
    args = parser.parse_args(argv)
    figures = dict.fromkeys(("pairs", "unguarded", "rings", "open_rings", "rows", "missing_dummies"), 0)
    checked = 0
    netlist = None
    if args.netlist is not None:
        try:
            netlist = subcircuits(args.netlist.read_text())
        except (OSError, UnicodeDecodeError, RuleError) as error:
            print(f"guard ring: FAIL cannot read {args.netlist}: {error}", flush=True)
            return 1
    for path in args.gds:
        print(f"guard ring: checking {path}", flush=True)
        try:
            result = check_all(path, netlist)
        except RuleError as error:
            print(f"guard ring: FAIL {error}", flush=True)
            return 1
        for verdict in result.verdicts:
            state = "guarded" if verdict.guarded else "UNGUARDED"
            print(f"guard ring: {path.stem}: {verdict.pair.kind} {state}, {verdict.reason}", flush=True)
        for ring in result.rings:
            state = f"closed on {POLARITIES[ring.kind][2]}" if ring.closed else f"OPEN, {ring.fault}"
            print(f"guard ring: {path.stem}: {ring.kind} ring at {ring.box} {state}", flush=True)
        for row in result.rows:
            print(f"guard ring: {path.stem}: {describe_row(row)}", flush=True)
        figures["pairs"] += len(result.verdicts)
        figures["unguarded"] += sum(not verdict.guarded for verdict in result.verdicts)
        figures["rings"] += len(result.rings)
        figures["open_rings"] += sum(not ring.closed for ring in result.rings)
        figures["rows"] += len(result.rows)
        figures["missing_dummies"] += sum(len(row.missing) for row in result.rows)
        checked += netlist is not None and result.cell.lower() in netlist
    if netlist is not None and not checked:
        print(f"guard ring: FAIL {args.netlist} defines none of the checked cells", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
