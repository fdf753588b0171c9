"""Pair primitive checks"""

from collections import Counter
from dataclasses import dataclass
from functools import cache

import klayout.db as db
import pytest

from test_layout_counts import label_counts, layout_fingers, region, schematic_fingers
from vinprim import tech
from vinprim.layout import primitives
from vinprim.primitives.params import SIZES, CommonCentroidPair, CrossCoupledPair, InterdigitatedPair, \
    fingers_by_device, ports

# Smallest valid pair of each kind
SMALLEST = {
    InterdigitatedPair: dict(finger_width=0.42, length=0.15, fingers=2, groups=1),
    CommonCentroidPair: dict(finger_width=0.42, length=0.15, fingers=4, groups=1),
    CrossCoupledPair: dict(finger_width=0.42, length=0.15, fingers=2, groups=1),
}

# Devices A and B as fingers_by_device keys them
DEVICES = {
    InterdigitatedPair: (("dn", "inp", "s"), ("dp", "inn", "s")),
    CommonCentroidPair: (("dn", "inp", "s"), ("dp", "inn", "s")),
    CrossCoupledPair: (("outn", "outp", "s"), ("outp", "outn", "s")),
}

PIN_METALS = ("met1", "met2", "met3")


def make(kind, **changes):
    arguments = dict(SMALLEST[kind])
    arguments.update(changes)
    return kind(**arguments)


# Valid pairs outside SIZES that take other paths through the generators
EXTRA = {
    "pair_interdigitated_two": make(InterdigitatedPair, fingers=4, groups=2),
    "pair_interdigitated_odd_groups": make(InterdigitatedPair, fingers=6, groups=3),
    "pair_common_centroid_four": make(CommonCentroidPair, fingers=16, groups=4),
    "pair_common_centroid_long": make(CommonCentroidPair, finger_width=1.0, length=0.5, fingers=8, groups=2),
    "cross_coupled_one_group": make(CrossCoupledPair),
    "cross_coupled_long": make(CrossCoupledPair, length=1.0),
}
CELLS = {**SIZES, **EXTRA}
COMMON_CENTROID = [name for name, params in CELLS.items() if isinstance(params, CommonCentroidPair)]
SINGLE_ROW = [name for name in CELLS if name not in COMMON_CENTROID]


# Parameter checks

@pytest.mark.parametrize("kind", list(SMALLEST), ids=lambda kind: kind.__name__)
@pytest.mark.parametrize("changes", [
    {},
    {"finger_width": 0.425, "length": 0.155},
    {"fingers": 8, "groups": 2},
], ids=["smallest", "one_step_over", "two_groups"])
def test_pair_just_inside_its_limits_passes(kind, changes):
    print(f"making a {kind.__name__} with {changes or 'the smallest values'}")
    params = make(kind, **changes)
    for argument, value in {**SMALLEST[kind], **changes}.items():
        assert getattr(params, argument) == value


COMMON_CASES = [
    ("finger_width", {"finger_width": 0.415}),
    ("length", {"length": 0.145}),
    ("finger_width", {"finger_width": 0.422}),
    ("length", {"length": 0.151}),
    ("fingers", {"fingers": 0}),
    ("fingers", {"fingers": 2.0}),
    ("groups", {"groups": 0}),
    ("kit", {"kit": "nokit"}),
    ("length", {"length": True}),
]

KIND_CASES = [
    (InterdigitatedPair, "groups", {"fingers": 4, "groups": 4}),
    (InterdigitatedPair, "groups", {"fingers": 6, "groups": 4}),
    (CrossCoupledPair, "groups", {"fingers": 4, "groups": 4}),
    (CrossCoupledPair, "groups", {"fingers": 6, "groups": 4}),
    (CommonCentroidPair, "groups", {"fingers": 8, "groups": 4}),
    (CommonCentroidPair, "groups", {"fingers": 6, "groups": 1}),
    (CommonCentroidPair, "groups", {"fingers": 2, "groups": 1}),
    (CommonCentroidPair, "groups", {"fingers": 12, "groups": 3}),
]

BAD_CASES = [(kind, argument, changes) for kind in SMALLEST for argument, changes in COMMON_CASES] + KIND_CASES


@pytest.mark.parametrize("kind, argument, changes", BAD_CASES,
                         ids=[f"{kind.__name__}-" + "-".join(f"{key}={value}" for key, value in changes.items())
                              for kind, _, changes in BAD_CASES])
def test_bad_pair_names_its_argument(kind, argument, changes):
    print(f"making a {kind.__name__} with {changes}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        make(kind, **changes)


# Built cells and their extracted devices

@dataclass
class Finger:
    drain: str
    gate: str
    source: str
    x: float
    y: float
    area: float

    @property
    def device(self) -> tuple[str, str, str]:
        return min(self.drain, self.source), self.gate, max(self.drain, self.source)


@cache
def built(name: str, params) -> tuple[db.Layout, db.Cell]:
    print(f"drawing {name}")
    layout, top = primitives.build(name, params)
    # Sort the instance trees now, because a region query on a freshly built
    # layout trips an internal assertion in KLayout 0.30
    layout.update()
    return layout, top


@cache
def extracted(name: str, params) -> list[Finger]:
    layout, top = built(name, params)
    print(f"extracting the devices of {name}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Read the drawn layers and labels
    def drawn(layer_name):
        return extractor.make_layer(layout.layer(*tech.layer(layer_name)), layer_name)

    conductors = {layer_name: drawn(layer_name) for layer_name in
                  ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")}
    labels = {metal: extractor.make_text_layer(layout.layer(*tech.layer(f"{metal}_label")), f"{metal}_label")
              for metal in PIN_METALS}
    nsd = conductors["diff"] & drawn("nsdm")
    gate = conductors["poly"] & nsd
    conductors["sd"] = nsd - gate

    # Find the nfet fingers
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                              {"SD": conductors["sd"], "G": gate, "P": conductors["poly"]})

    # Join the stack
    for layer in conductors.values():
        extractor.connect(layer)
    stack = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    for layer_name in ("sd", "poly", "tap"):
        extractor.connect(conductors[layer_name], conductors["licon"])
    for metal, text in labels.items():
        extractor.connect(conductors[metal], text)
    extractor.extract_netlist()

    # Flatten the rows into the top cell, so each net carries its label's name.
    # Every device stays one finger, because nothing combines them.
    netlist = extractor.netlist()
    netlist.flatten()
    fingers = []
    for device in netlist.circuit_by_name(name).each_device():
        source, gate_net, drain = (device.net_for_terminal(terminal).expanded_name() for terminal in range(3))
        # The location of an extracted MOS device is the middle of its gate
        where = device.trans.disp
        area = device.parameter("W") * device.parameter("L")
        fingers.append(Finger(drain, gate_net, source, where.x, where.y, area))
    return fingers


def centroid(fingers: list[Finger]) -> tuple[float, float]:
    total = sum(finger.area for finger in fingers)
    return (sum(finger.x * finger.area for finger in fingers) / total,
            sum(finger.y * finger.area for finger in fingers) / total)


# Ports and devices

@pytest.mark.parametrize("name", list(CELLS))
def test_pair_labels_every_port_once_on_metal(name):
    params = CELLS[name]
    layout, top = built(name, params)
    print(f"checking the port labels of {name}")
    found = label_counts(layout, top)
    print(f"  labels {dict(found)}")
    assert found == Counter(ports(params))


@pytest.mark.parametrize("name", list(SIZES))
def test_pair_layout_holds_the_schematic_fingers(name, schematics):
    layout, top = built(name, SIZES[name])
    drawn = layout_fingers(layout, top)
    wanted = schematic_fingers((schematics / f"{name}.spice").read_text())
    print(f"{name} layout:    {dict(drawn)}")
    print(f"{name} schematic: {dict(wanted)}")
    assert drawn == wanted


# Extraction cases; with one group the drain and gate tracks keep to one side of the axis
DEVICE_CASES = [pytest.param(name, params, id=name) for name, params in CELLS.items()] + [
    pytest.param("pair_interdigitated_one_group", make(InterdigitatedPair), id="pair_interdigitated_one_group"),
    pytest.param("pair_interdigitated_one_group_long", make(InterdigitatedPair, length=1.0),
                 id="pair_interdigitated_one_group_long"),
]


@pytest.mark.parametrize("name, params", DEVICE_CASES)
def test_pair_extracts_the_fingers_of_each_device(name, params):
    fingers = extracted(name, params)
    found = dict(Counter(finger.device for finger in fingers))
    print(f"{name} extracted: {found}")
    assert found == fingers_by_device(params)

    first, second = DEVICES[type(params)]
    assert found[first] == found[second] == params.fingers


# Matching

@pytest.mark.parametrize("name", COMMON_CENTROID)
def test_common_centroid_pair_shares_one_centroid(name):
    fingers = extracted(name, CELLS[name])
    first = centroid([finger for finger in fingers if finger.gate == "inp"])
    second = centroid([finger for finger in fingers if finger.gate == "inn"])
    print(f"{name}: A at ({first[0]:.4f}, {first[1]:.4f}), B at ({second[0]:.4f}, {second[1]:.4f}) um")
    assert first[0] == pytest.approx(second[0], abs=tech.GRID)
    assert first[1] == pytest.approx(second[1], abs=tech.GRID)


@pytest.mark.parametrize("name", SINGLE_ROW)
def test_single_row_pair_balances_about_its_axis(name):
    params = CELLS[name]
    layout, top = built(name, params)
    axis = top.dbbox().center().x
    fingers = extracted(name, params)
    spreads = []
    for _, gate, _ in DEVICES[type(params)]:
        offsets = [abs(finger.x - axis) for finger in fingers if finger.gate == gate]
        spreads.append(sum(offsets) / len(offsets))
    print(f"{name}: mean |x| about x = {axis:.3f} um is {spreads[0]:.4f} um for A, {spreads[1]:.4f} um for B")
    assert spreads[0] == pytest.approx(spreads[1], abs=tech.GRID)


# Guard ring

@pytest.mark.parametrize("name", list(CELLS))
def test_pair_ring_is_closed_around_the_core(name):
    layout, top = built(name, CELLS[name])
    print(f"checking the ring of {name}")
    taps = list(region(layout, top, "tap").merged().each())
    assert len(taps) == 1
    assert taps[0].holes() == 1

    # Find the core where the top cell places it
    cores = [instance for instance in top.each_inst() if instance.cell.name == f"{name}_core"]
    assert len(cores) == 1
    hole = db.Region(db.Polygon(list(taps[0].each_point_hole(0))))
    core_box = db.Region(cores[0].bbox())
    print(f"  core {cores[0].dbbox()}, opening {hole.bbox().to_dtype(layout.dbu)}")
    assert (core_box - hole).is_empty()
