"""Layout and schematic device counts"""

import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from vinprim import tech
from vinprim.layout import comparator, output_stage

ROOT = Path(__file__).resolve().parents[1]


def region(layout, cell, name):
    number, datatype = tech.layer(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))

PIN_METALS = ("met1", "met2", "met3")


def label_counts(layout, cell) -> Counter:
    """How often each label text stands on the cell's pin metals, each checked to lie on its metal."""
    found = Counter()
    for metal in PIN_METALS:
        metal_region = region(layout, cell, metal)
        for shape in cell.shapes(layout.layer(*tech.layer(f"{metal}_label"))).each():
            if not shape.is_text():
                continue
            found[shape.text.string] += 1
            point = shape.text.trans.disp
            assert not metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), \
                f"{shape.text.string} on {metal} has no {metal} under it"
    return found



def layout_fingers(layout, cell) -> Counter:
    """Gate fingers by (kind, finger width, length), and resistor segments by width."""
    poly, diff = region(layout, cell, "poly"), region(layout, cell, "diff")
    nwell, nsdm, psdm = region(layout, cell, "nwell"), region(layout, cell, "nsdm"), region(layout, cell, "psdm")
    lvtn = region(layout, cell, "lvtn")
    counts = Counter()
    gates = {"nfet_01v8": (poly & diff & nsdm) - nwell - lvtn, "nfet_01v8_lvt": (poly & diff & nsdm & lvtn) - nwell,
             "pfet_01v8": poly & diff & psdm & nwell}
    for kind, gate in gates.items():
        for polygon in gate.merged().each():
            box = polygon.bbox()
            counts[(kind, round(box.height() * 0.001, 3), round(box.width() * 0.001, 3))] += 1
    for polygon in region(layout, cell, "poly_res").merged().each():
        counts[("res_high_po", round(polygon.bbox().width() * 0.001, 3))] += 1
    return counts


def schematic_fingers(text: str) -> Counter:
    counts = Counter()
    for line in text.splitlines():
        match = re.search(r"sky130_fd_pr__(nfet_01v8_lvt|nfet_01v8|pfet_01v8|res_high_po)(?:_(\dp\d+))?\b(.*)", line, re.I)
        if not line.lower().startswith("x") or not match:
            continue
        kind, suffix, rest = match.group(1).lower(), match.group(2), match.group(3)
        values = {k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", rest)}
        if kind == "res_high_po":
            counts[(kind, float(suffix.replace("p", ".")))] += 1
            continue
        fingers = int(values.get("nf", 1))
        counts[(kind, round(values["w"] / fingers, 3), round(values["l"], 3))] += fingers
    return counts


@pytest.fixture(scope="module")
def netlist(schematics):
    return (schematics / "comparator.spice").read_text()


def test_layout_holds_the_schematic_devices(netlist):
    print("drawing the comparator layout")
    generator = comparator.ComparatorLayout()
    cell = generator.build()
    drawn = layout_fingers(generator.layout, cell)

    # Take out the dummies, which the schematic leaves out
    for row in generator.drawn_rows():
        for index in row.tied:
            drawn[(row.kind, round(row.finger_width, 3), round(row.length, 3))] -= 1
    for width, count in generator.dummy_resistors:
        drawn[("res_high_po", width)] -= count
    drawn = +drawn

    wanted = schematic_fingers(netlist)
    print("layout:   ", dict(drawn))
    print("schematic:", dict(wanted))
    assert drawn == wanted


@pytest.fixture(scope="module")
def stage_netlist(schematics):
    return (schematics / "output_stage.spice").read_text()


def test_output_stage_layout_holds_its_devices(stage_netlist):
    print("drawing the output stage layout")
    layout, cell, ports = output_stage.build()
    drawn = layout_fingers(layout, cell)
    wanted = schematic_fingers(stage_netlist)
    print("layout:   ", dict(drawn))
    print("schematic:", dict(wanted))
    assert drawn == wanted


def test_output_stage_outline_and_ports():
    print("checking the output stage outline and connection points")
    layout, cell, ports = output_stage.build()
    box = cell.dbbox()
    print(f"  {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2")
    assert box.width() <= 15.8
    assert box.width() * box.height() <= 90.0
    assert set(ports) == set(output_stage.PORTS)
    for port in ports.values():
        assert box.left <= port.x <= box.right and box.bottom <= port.y <= box.top, port
    # outp and outn mirror each other about the input pair's axis, near the top edge
    outp, outn = ports["outp"], ports["outn"]
    assert outp.y == pytest.approx(outn.y)
    assert outp.y > box.top - 1.0


def test_count_parser_reads_fingers():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=1\nXR1 a b vss sky130_fd_pr__res_high_po_1p41 l=4\n"
            "XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 m=1\n")
    assert schematic_fingers(text) == Counter({("nfet_01v8", 2.0, 0.15): 2, ("res_high_po", 1.41): 1,
                                               ("nfet_01v8_lvt", 0.84, 0.15): 1})
