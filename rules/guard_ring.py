#!/usr/bin/env python3
"""Guard ring rule"""

import argparse
import re
import sys
from dataclasses import dataclass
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
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def drawn(name):
            return l2n.make_layer(layout.layer(*tech.layer(name)), name)

        self.layers = {name: drawn(name) for name in CONDUCTORS}
        nwell, nsdm, psdm = drawn("nwell"), drawn("nsdm"), drawn("psdm")
        # Cut the resistor bodies out of poly, so a res_high_po does not join its two ends
        self.layers["poly"] = self.layers["poly"] - drawn("poly_res")
        l2n.register(self.layers["poly"], "poly_wire")
        nsd = (self.layers["diff"] & nsdm) - nwell
        self.gate = self.layers["poly"] & nsd
        self.layers["sd"] = nsd - self.gate
        self.ptap = (self.layers["tap"] & psdm) - nwell
        l2n.register(self.gate, "gate")
        l2n.register(self.layers["sd"], "sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                            {"SD": self.layers["sd"], "G": self.gate, "P": self.layers["poly"]})
        labels = [l2n.make_text_layer(layout.layer(*tech.layer(name)), name) for name in LABELS]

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

    def fingers(self):
        """(source, gate, drain) net names and the gate's middle, in um, of every nfet finger."""
        for device in self.circuit.each_device():
            names = [(device.net_for_terminal(terminal).expanded_name() or "") for terminal in range(3)]
            yield names, device.trans.disp

    def net_at(self, layer: str, point: db.DPoint) -> str:
        net = self.l2n.probe_net(self.layers[layer], point)
        return (net.expanded_name() if net else "") or ""


def find_pairs(extracted: Extracted) -> list[Pair]:
    """The input pair by its gates on inp and inn, the cross-coupled pair by its drains on outp and outn."""
    groups = {"input pair": [], "cross-coupled pair": []}
    for (source, gate, drain), point in extracted.fingers():
        if gate in PAIR_GATES:
            groups["input pair"].append(point)
        elif gate in OUTPUTS and ({source, drain} & OUTPUTS):
            groups["cross-coupled pair"].append(point)
    pairs = []
    dbu = extracted.layout.dbu
    for kind, points in groups.items():
        if not points:
            continue
        # Take the gate shapes under each finger's centre
        marks = db.Region([db.Box(db.Point(round(p.x / dbu), round(p.y / dbu)),
                                  db.Point(round(p.x / dbu) + 1, round(p.y / dbu) + 1)) for p in points])
        gates = db.Region(list(extracted.gate.interacting(marks).each()))
        # Refuse a pair whose gates were not found, which would otherwise lie inside any ring
        if gates.count() != len(points):
            raise RuleError(f"{gates.count()} gate shapes found for the {len(points)} fingers of the {kind}")
        pairs.append(Pair(kind, gates))
    return pairs


def judge(extracted: Extracted, pair: Pair) -> Verdict:
    """Whether one opening of a closed p-tap ring holds every gate of the pair, contacted on every side, on vss."""
    dbu = extracted.layout.dbu
    side = round(SIDE / dbu)
    rings = extracted.ptap.dup().flatten().merged()
    licon = extracted.layers["licon"].dup().flatten()
    mcon = extracted.layers["mcon"].dup().flatten()
    met1 = extracted.layers["met1"].dup().flatten()
    reasons = []
    for ring in rings.each():
        for index in range(ring.holes()):
            opening = db.Region(db.Polygon(list(ring.each_point_hole(index))))
            if not (pair.gates - opening).is_empty():
                continue

            # Each side of the opening must carry licon and mcon under met1
            body = db.Region(ring)
            strips = []
            for edge in db.Polygon(list(ring.each_point_hole(index))).each_edge():
                # Take the band beside this edge alone, so a neighbouring side's cuts do not count for it
                box = edge.bbox()
                across = (0, side) if box.height() == 0 else (side, 0) if box.width() == 0 else (side, side)
                strip = (db.Region(box.enlarged(*across)) - opening) & body
                if strip.is_empty() or (licon & strip).is_empty() or (mcon & strip & met1).is_empty():
                    reasons.append(f"the ring side at {edge.to_dtype(dbu)} has no contact to met1")
                    break
                strips.append(strip)
            else:
                # Probe the ring's net inside one of its sides
                centre = next(strips[0].each()).bbox().center().to_dtype(dbu)
                net = extracted.net_at("tap", centre)
                if net == RING_NET:
                    return Verdict(pair, True, "inside a closed, contacted p-tap ring on vss")
                reasons.append(f"the ring around it is on {net or 'no named net'}, not {RING_NET}")
    if not reasons:
        reasons.append("no closed p-tap ring holds all its gates")
    return Verdict(pair, False, "; ".join(reasons))


NETS = {"input pair": PAIR_GATES, "cross-coupled pair": OUTPUTS}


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


def check(path: Path, netlist: dict[str, str] | None = None) -> tuple[str, list[Verdict]]:
    """The top cell's name and a verdict for each pair found in it."""
    layout, top = read(path)
    extracted = Extracted(layout, top)
    pairs = find_pairs(extracted)
    if not pairs:
        raise RuleError(f"{path}: no input pair (gates on inp and inn) and no cross-coupled pair "
                        "(drains on outp and outn) found")

    # The extracted netlist of the same cell, where it defines that cell, must hold the nets
    # that mark each pair
    if netlist is not None and top.name.lower() in netlist:
        words = set(re.findall(r"[A-Za-z_]\w*", netlist[top.name.lower()]))
        for pair in pairs:
            missing = sorted(NETS[pair.kind] - words)
            if missing:
                raise RuleError(f"{path}: the netlist of {top.name} has no net {', '.join(missing)} of the {pair.kind}")
    return top.name, [judge(extracted, pair) for pair in pairs]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Require a closed, contacted p-tap ring on vss around every pair.")
    parser.add_argument("gds", type=Path, nargs="+", help="layouts to check, one top cell each")
    parser.add_argument("--netlist", type=Path, help="extracted netlist that must hold each pair's nets")
    args = parser.parse_args(argv)
    found = unguarded = checked = 0
    netlist = None
    if args.netlist is not None:
        try:
            netlist = subcircuits(args.netlist.read_text())
        except (OSError, RuleError) as error:
            print(f"guard ring: FAIL cannot read {args.netlist}: {error}", flush=True)
            return 1
    for path in args.gds:
        print(f"guard ring: checking {path}", flush=True)
        try:
            cell, verdicts = check(path, netlist)
        except RuleError as error:
            print(f"guard ring: FAIL {error}", flush=True)
            return 1
        for verdict in verdicts:
            state = "guarded" if verdict.guarded else "UNGUARDED"
            print(f"guard ring: {path.stem}: {verdict.pair.kind} {state}, {verdict.reason}", flush=True)
        found += len(verdicts)
        unguarded += sum(not verdict.guarded for verdict in verdicts)
        checked += netlist is not None and cell.lower() in netlist
    if netlist is not None and not checked:
        print(f"guard ring: FAIL {args.netlist} defines none of the checked cells", flush=True)
        return 1
    print(f"pairs = {found}")
    print(f"unguarded = {unguarded}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
