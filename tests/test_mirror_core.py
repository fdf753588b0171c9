"""Mirror cores that a block places and routes"""

import klayout.db as db
import pytest

from vinprim import devices, tech
from vinprim.layout import comparator, mirrors
from vinprim.layout.wiring import TRACK_PITCH
from vinprim.primitives.params import MIRRORS

PARAMS = MIRRORS["mirror_small"]


def layout():
    result = db.Layout()
    result.dbu = devices.DBU
    return result


def heights(core) -> dict[str, list[float]]:
    found: dict[str, list[float]] = {}
    for track in core.tracks:
        found.setdefault(track.net, []).append(round((track.bottom + track.top) / 2, 3))
    return found


@pytest.mark.parametrize("slots", [("in", "vss"), ("in", "vss", "vss", "out"), ("in", "vss", "tail"), (),
                                   ("in", 5, "vss", "out")])
def test_bad_slots_are_refused(slots):
    print(f"drawing a mirror core with slots {slots}")
    with pytest.raises(ValueError, match="^slots:"):
        mirrors.mirror_core(layout(), "bad_slots", PARAMS, slots=slots)


def test_plain_core_keeps_its_tracks_below_in_slot_order():
    core = mirrors.mirror_core(layout(), "plain", PARAMS)
    row = core.rows[0]
    found = heights(core)
    print(f"tracks {found}")
    sd = [found["in"][0] if found["in"][0] < 0 else found["in"][1], found["vss"][0], found["out"][0]]
    assert sd == sorted(sd, reverse=True)
    assert all(y < 0 for y in sd)
    # The gate track lies above the row
    assert max(found["in"]) > row.finger_width


def test_flipped_core_leaves_its_free_slot_and_faces_down():
    core = mirrors.mirror_core(layout(), "flipped", PARAMS, slots=(None, "vss", "in", "out"), flip=True,
                               risers={"in": [-4.8]})
    row = core.rows[0]
    found = heights(core)
    print(f"tracks {found}")
    first = tech.snap(row.finger_width + 0.45)
    assert found["vss"] == [pytest.approx(first + TRACK_PITCH)]
    assert max(found["in"]) == pytest.approx(first + 2 * TRACK_PITCH)
    assert found["out"] == [pytest.approx(first + 3 * TRACK_PITCH)]
    # Nothing sits at the free slot, and the gate track lies below the row
    assert all(abs(y - first) > 1e-6 for ys in found.values() for y in ys)
    assert min(found["in"]) < 0
    assert core.pins["in"].x == pytest.approx(-4.8)


def test_comparator_mirror_is_the_library_core():
    print("drawing the comparator")
    generator = comparator.ComparatorLayout()
    generator.build()
    core = generator.cores["mirror"]
    print(f"  mirror core {core.cell.name}, pattern {core.params.pattern}")
    assert core.params == generator.mirror_params()
    assert core.rows[0] in generator.drawn_rows()
    # The core's tracks join the block's under the block's names
    assert ("in", "out") == tuple(sorted({"in", "out"} & {t.net for t in core.tracks}))
    assert {"bias", "tail"} <= set(generator.tracks)
