"""Mirror and resistor array checks"""

from collections import Counter

import pytest

from test_layout_counts import layout_fingers, region, schematic_fingers
from test_pairs import PIN_METALS, built, centroid, extracted
from vinprim import tech
from vinprim.layout.resistors import ends, joins
from vinprim.primitives.params import ARRAYS, MIRRORS, REFERENCE, Mirror, ResistorArray, fingers_by_device, ports

CELLS = {**MIRRORS, **ARRAYS, "resistor_reference": REFERENCE}


# Parameter checks

@pytest.mark.parametrize("changes, argument", [
    ({"finger_width": 0.415}, "finger_width"),
    ({"length": 0.145}, "length"),
    ({"unit_fingers": 0}, "fingers"),
    ({"pattern": "IIII"}, "pattern"),
    ({"pattern": "IOX"}, "pattern"),
    ({"pattern": "OIO", "unit_fingers": 1}, "pattern"),
    ({"kit": "nokit"}, "kit"),
])
def test_bad_mirror_names_its_argument(changes, argument):
    arguments = dict(finger_width=0.42, length=0.15, pattern="IOOI", unit_fingers=2)
    arguments.update(changes)
    print(f"making a mirror with {changes}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        Mirror(**arguments)


def test_smallest_mirror_passes():
    print("making a 0.42 x 0.15 um mirror of one unit each")
    assert Mirror(finger_width=0.42, length=0.15, pattern="IO").ratio == 1.0


@pytest.mark.parametrize("changes, argument", [
    ({"width": 1.4}, "width"),
    ({"segment_length": 0.495}, "segment_length"),
    ({"segment_length": 2.973}, "segment_length"),
    ({"pattern": "BB"}, "pattern"),
    ({"pattern": "ABC"}, "pattern"),
    ({"pattern": ""}, "pattern"),
    ({"kit": "nokit"}, "kit"),
])
def test_bad_array_names_its_argument(changes, argument):
    arguments = dict(width=1.41, segment_length=2.97, pattern="ABBA")
    arguments.update(changes)
    print(f"making an array with {changes}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        ResistorArray(**arguments)


def test_shortest_array_passes():
    print("making a 0.5 um array")
    assert ResistorArray(width=0.35, segment_length=0.5, pattern="A").resistors == ("a",)


# Chains

@pytest.mark.parametrize("pattern, expected", [
    ("A", ((1, "top"), (1, "bottom"))),
    ("AA", ((1, "top"), (2, "top"))),
    ("AAA", ((1, "top"), (3, "bottom"))),
    ("BABBAB", ((2, "top"), (5, "top"))),
])
def test_chain_ends_are_the_free_heads(pattern, expected):
    print(f"finding the free heads of A in {pattern}")
    assert ends(pattern, "A") == expected
    used = {(first, side) for first, _, side in joins(pattern)["A"]} | \
        {(second, side) for _, second, side in joins(pattern)["A"]}
    assert not used & set(expected)


# Cells

@pytest.mark.parametrize("name", list(CELLS))
def test_cell_labels_every_port_once(name):
    params = CELLS[name]
    layout, top = built(name, params)
    found = Counter()
    for metal in PIN_METALS:
        for shape in top.shapes(layout.layer(*tech.layer(f"{metal}_label"))).each():
            found[shape.text.string] += 1
    print(f"  labels {dict(found)}")
    assert found == Counter(ports(params))


@pytest.mark.parametrize("name", list(MIRRORS) + list(ARRAYS))
def test_layout_holds_the_schematic_devices(name, schematics):
    layout, top = built(name, CELLS[name])
    drawn = layout_fingers(layout, top)
    wanted = schematic_fingers((schematics / f"{name}.spice").read_text())
    print(f"{name} layout:    {dict(drawn)}")
    print(f"{name} schematic: {dict(wanted)}")
    assert drawn == wanted


@pytest.mark.parametrize("name", list(MIRRORS))
def test_mirror_extracts_its_devices(name):
    params = MIRRORS[name]
    found = dict(Counter(finger.device for finger in extracted(name, params)))
    print(f"{name} extracted: {found}")
    assert found == fingers_by_device(params)


@pytest.mark.parametrize("name", [name for name, params in MIRRORS.items() if params.centred])
def test_centred_mirror_shares_one_centroid(name):
    fingers = extracted(name, MIRRORS[name])
    inputs = [finger for finger in fingers if finger.drain == "in" and finger.source == "vss"]
    outputs = [finger for finger in fingers if finger.drain == "out"]
    first, second = centroid(inputs), centroid(outputs)
    print(f"{name}: input at {first}, output at {second}")
    assert first == pytest.approx(second, abs=tech.GRID)


@pytest.mark.parametrize("name", [name for name, params in ARRAYS.items() if params.pattern == params.pattern[::-1]])
def test_symmetric_array_shares_one_centroid(name):
    params = ARRAYS[name]
    layout, top = built(name, params)
    bodies = sorted(region(layout, top, "poly_res").merged().each(), key=lambda polygon: polygon.bbox().center().x)
    xs = [polygon.bbox().center().x * layout.dbu for polygon in bodies][1:-1]
    first = [x for x, letter in zip(xs, params.pattern) if letter == "A"]
    second = [x for x, letter in zip(xs, params.pattern) if letter == "B"]
    print(f"{name}: A at {first}, B at {second}")
    assert sum(first) / len(first) == pytest.approx(sum(second) / len(second), abs=tech.GRID)


@pytest.mark.parametrize("name", list(ARRAYS) + ["resistor_reference"])
def test_array_draws_every_segment_and_two_dummies(name):
    params = CELLS[name]
    layout, top = built(name, params)
    bodies = sorted(region(layout, top, "poly_res").merged().each(), key=lambda polygon: polygon.bbox().center().x)
    print(f"{name}: {len(bodies)} bodies for pattern {params.pattern}")
    assert len(bodies) == len(params.pattern) + 2
    # Each dummy takes the shape of its neighbour
    for polygon, letter in zip(bodies, params.pattern[0] + params.pattern + params.pattern[-1]):
        box = polygon.bbox()
        width, length = params.shape(letter)
        assert box.width() * layout.dbu == pytest.approx(width)
        assert box.height() * layout.dbu == pytest.approx(length)
