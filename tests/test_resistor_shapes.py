"""Resistor arrays of more than one segment shape, and the comparator's array"""

import dataclasses

import pytest

from test_layout_counts import region
from test_pairs import built
from vinprim import tech
from vinprim.layout import comparator, resistors
from vinprim.layout.resistors import GAP, positions
from vinprim.primitives.params import ARRAYS, ResistorArray, ports
from vinprim.sizes import COMPARATOR, Resistor

LOADS = dict(width=1.41, segment_length=2.97)
REFERENCE_SHAPE = ("C", 0.69, 2.96)
MIXED = ResistorArray(**LOADS, pattern="CCCBACCC", shapes=(REFERENCE_SHAPE,))


# Parameter checks

BAD_SHAPES = [
    ("shapes", {"shapes": [REFERENCE_SHAPE]}),
    ("shapes", {"shapes": (("C", 0.69),)}),
    ("shapes", {"shapes": (("A", 0.69, 2.96),)}),
    ("shapes", {"shapes": (("c", 0.69, 2.96),)}),
    ("shapes", {"shapes": (("CD", 0.69, 2.96),)}),
    ("shapes", {"shapes": (REFERENCE_SHAPE, ("C", 1.41, 2.0))}),
    ("shapes", {"shapes": (("C", 0.7, 2.96),)}),
    ("shapes", {"shapes": (("C", True, 2.96),)}),
    ("shapes", {"shapes": (("C", 0.69, 2.963),)}),
    ("shapes", {"shapes": (("C", 0.69, 0.495),)}),
    ("shapes", {"shapes": (REFERENCE_SHAPE, ("D", 0.69, 2.96))}),
    ("pattern", {"pattern": "CCBACCD"}),
    ("pattern", {"pattern": "CCBCC"}),
]


@pytest.mark.parametrize("argument, changes", BAD_SHAPES, ids=[str(changes) for _, changes in BAD_SHAPES])
def test_bad_shape_names_its_argument(argument, changes):
    arguments = dict(LOADS, pattern="CCCBACCC", shapes=(REFERENCE_SHAPE,))
    arguments.update(changes)
    print(f"making an array with {changes}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        ResistorArray(**arguments)


def test_shortest_other_shape_passes():
    print("making an array whose C segments are 0.5 um long")
    params = ResistorArray(**LOADS, pattern="CAC", shapes=(("C", 0.35, 0.5),))
    assert params.shape("C") == (0.35, 0.5)


def test_shapes_and_ports_by_letter():
    print(f"reading the shapes of {MIXED.pattern}")
    assert MIXED.shape("A") == MIXED.shape("B") == (1.41, 2.97)
    assert MIXED.shape("C") == (0.69, 2.96)
    assert MIXED.resistors == ("a", "b", "c")
    assert ports(MIXED) == ("a1", "a2", "b1", "b2", "c1", "c2", "vss")
    assert MIXED.ratio == 1.0
    with pytest.raises(ValueError, match="^shape:"):
        MIXED.shape("D")


@pytest.mark.parametrize("pattern, expected", [
    ("CAB", ((0.69, 2.96), (1.41, 2.97))),
    ("BAC", ((1.41, 2.97), (0.69, 2.96))),
])
def test_each_dummy_takes_its_neighbours_shape(pattern, expected):
    params = ResistorArray(**LOADS, pattern=pattern, shapes=(REFERENCE_SHAPE,))
    print(f"{pattern}: dummies {params.dummy_shapes()}")
    assert params.dummy_shapes() == expected


# Placement

@pytest.mark.parametrize("widths", [[1.41, 0.69], [0.69, 1.41], [0.69, 0.69, 1.41, 1.41, 0.69, 0.69]])
def test_positions_keep_the_gap_and_the_centre(widths):
    xs = positions(widths)
    print(f"widths {widths}: centres {xs}")
    edges = [(x - w / 2, x + w / 2) for x, w in zip(xs, widths)]
    for (_, right), (left, _) in zip(edges, edges[1:]):
        assert left - right == pytest.approx(GAP, abs=tech.GRID)
    assert edges[0][0] + edges[-1][1] == pytest.approx(0.0, abs=tech.GRID)


def test_mixed_array_draws_each_letter_in_its_shape():
    layout, top = built("resistor_array_mixed", MIXED)
    bodies = sorted(region(layout, top, "poly_res").merged().each(), key=lambda polygon: polygon.bbox().center().x)
    letters = MIXED.pattern[0] + MIXED.pattern + MIXED.pattern[-1]
    print(f"{len(bodies)} bodies for {letters}")
    assert len(bodies) == len(letters)
    centres = set()
    for polygon, letter in zip(bodies, letters):
        box = polygon.bbox()
        width, length = MIXED.shape(letter)
        assert box.width() * layout.dbu == pytest.approx(width)
        assert box.height() * layout.dbu == pytest.approx(length)
        centres.add(round(box.center().y * layout.dbu, 3))
    print(f"body centres at y {sorted(centres)}")
    assert max(centres) - min(centres) <= tech.GRID + 1e-9


def test_mixed_array_pins_sit_on_the_free_heads():
    print("drawing the mixed array core")
    layout = built("resistor_array_mixed", MIXED)[0]
    core = resistors.array_core(layout, "mixed_core_pins", MIXED)
    pins = {net: (pin.x, pin.y) for net, pin in core.pins.items()}
    print(f"pins {pins}")
    xs = positions([MIXED.shape(letter)[0] for letter in MIXED.pattern[0] + MIXED.pattern + MIXED.pattern[-1]])
    top_c, bottom_a = resistors.head_heights(2.96)["top"], resistors.head_heights(2.97)["bottom"]
    # C runs from the first segment's top to the last one's top, over an odd number of joins
    assert pins["c1"] == pytest.approx((xs[1], top_c))
    assert pins["c2"] == pytest.approx((xs[8], top_c))
    assert pins["a2"] == pytest.approx((xs[5], bottom_a))
    assert pins["b2"] == pytest.approx((xs[4], bottom_a))


# The comparator's array

def test_comparator_draws_the_signed_off_array():
    print("reading the comparator's resistor array")
    params = comparator.ComparatorLayout().resistor_params()
    print(f"  {params}")
    assert params == ARRAYS["resistor_array_comparator"]


@pytest.mark.parametrize("change", [
    {"reference": Resistor(width=0.69, segment_length=2.96, segments=4)},
    {"reference": Resistor(width=0.69, segment_length=2.96, segments=5)},
    {"load": Resistor(width=1.41, segment_length=2.97, segments=2)},
])
def test_comparator_refuses_an_array_it_cannot_route(change):
    sizes = dataclasses.replace(COMPARATOR, **change)
    print(f"drawing the comparator's array with {change}")
    with pytest.raises(ValueError, match="^sizes:"):
        comparator.ComparatorLayout(sizes).resistor_params()
