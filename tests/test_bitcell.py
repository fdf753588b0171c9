"""Bitcell and tile checks"""

import re
import subprocess
from collections import Counter

import klayout.db as db
import pytest

from conftest import HDL_PYTHON, ROOT
from test_layout_counts import label_counts, layout_fingers, region, schematic_fingers
from vinprim import tech
from vinprim.layout import bitcell, primitives
from vinprim.primitives.params import (BITCELL, BITCELL_LIMITS, REGFILE_TILES, TILES, Bitcell, BitcellTile,
                                       bitcell_ports)

CELLS = {**TILES, **REGFILE_TILES}
DEVICES_PER_CELL = 8


def built(name: str, params: BitcellTile) -> tuple[db.Layout, db.Cell]:
    print(f"drawing {name}, {params.rows} x {params.columns}")
    layout, top = primitives.build(name, params)
    layout.update()
    return layout, top


# Parameter checks

GRID_STEP = tech.GRID

BITCELL_CASES = [(name, round(least - GRID_STEP, 3)) for name, (least, _) in BITCELL_LIMITS.items()] + \
                [(name, round(most + GRID_STEP, 3)) for name, (_, most) in BITCELL_LIMITS.items()] + \
                [("access_width", 0.4225), ("pull_down_length", 0.152), ("pull_up_width", True)]


@pytest.mark.parametrize("argument, value", BITCELL_CASES, ids=[f"{name}={value}" for name, value in BITCELL_CASES])
def test_bad_bitcell_names_its_argument(argument, value):
    print(f"making a bitcell with {argument}={value}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        Bitcell(**{argument: value})


@pytest.mark.parametrize("end", [0, 1], ids=["least", "most"])
def test_bitcell_at_its_limits_passes(end):
    values = {name: limits[end] for name, limits in BITCELL_LIMITS.items()}
    print(f"making a bitcell with {values}")
    cell = Bitcell(**values)
    for name, value in values.items():
        assert getattr(cell, name) == value


def test_bitcell_refuses_another_kit():
    print("making a bitcell for nokit")
    with pytest.raises(ValueError, match="^kit:"):
        Bitcell(kit="nokit")


TILE_CASES = [
    ({"rows": 0}, "rows"),
    ({"columns": 0}, "columns"),
    ({"rows": -1}, "rows"),
    ({"rows": 2.0}, "rows"),
    ({"columns": True}, "columns"),
    ({"cell": "bitcell"}, "cell"),
]


@pytest.mark.parametrize("changes, argument", TILE_CASES, ids=[str(changes) for changes, _ in TILE_CASES])
def test_bad_tile_names_its_argument(changes, argument):
    arguments = dict(cell=BITCELL, rows=1, columns=1)
    arguments.update(changes)
    print(f"making a tile with {changes}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        BitcellTile(**arguments)


def test_smallest_tile_passes():
    print("making a 1 x 1 tile")
    assert BitcellTile(BITCELL, rows=1, columns=1).bits == 1


# Devices

def test_tiles_have_the_planned_shapes():
    shapes = {name: (params.rows, params.columns) for name, params in CELLS.items()}
    print(f"tile shapes {shapes}")
    assert shapes == {"bitcell_tile_small": (1, 2), "bitcell_tile_medium": (2, 2), "bitcell_tile_large": (4, 4),
                      "bitcell_tile_regfile": (8, 8)}


def expected_devices(params: BitcellTile) -> Counter:
    cell = params.cell
    each = Counter({("pfet_01v8", cell.pull_up_width, cell.pull_up_length): 2,
                    ("nfet_01v8", cell.pull_down_width, cell.pull_down_length): 2})
    each[("nfet_01v8", cell.access_width, cell.access_length)] += 4
    return Counter({key: count * params.bits for key, count in each.items()})


@pytest.mark.parametrize("name", list(CELLS))
def test_layout_draws_eight_gates_a_cell(name):
    params = CELLS[name]
    layout, top = built(name, params)
    drawn = layout_fingers(layout, top)
    gates = (region(layout, top, "poly") & region(layout, top, "diff")).merged().count()
    print(f"{name}: {gates} gates, {dict(drawn)}")
    assert gates == params.rows * params.columns * DEVICES_PER_CELL
    assert drawn == expected_devices(params)


def flat_devices(text: str, top: str) -> Counter:
    """Kit devices of a hierarchical SPICE netlist, each subcircuit counted once per instance."""
    bodies: dict[str, list[str]] = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(line)

    def expand(subcircuit: str) -> Counter:
        counts = schematic_fingers("\n".join(bodies[subcircuit]))
        for line in bodies[subcircuit]:
            model = line.split()[-1] if "=" not in line else None
            if model in bodies:
                counts += expand(model)
        return counts

    return expand(top)


@pytest.mark.parametrize("name", list(TILES))
def test_schematic_holds_eight_devices_a_cell(name, schematics):
    params = TILES[name]
    text = (schematics / f"{name}.spice").read_text()
    found = flat_devices(text, name)
    instances = re.findall(r"^Xcell_r(\d+)_c(\d+) ", text, re.M)
    print(f"{name}: {len(instances)} cell instances, {dict(found)}")
    assert sorted((int(r), int(c)) for r, c in instances) == \
        [(r, c) for r in range(params.rows) for c in range(params.columns)]
    assert sum(found.values()) == params.rows * params.columns * DEVICES_PER_CELL
    assert found == expected_devices(params)


def test_regfile_schematic_holds_eight_devices_a_cell(tmp_path):
    if not HDL_PYTHON.exists():
        pytest.fail(f"{HDL_PYTHON} is missing; run make setup")
    name = "bitcell_tile_regfile"
    print(f"writing the {name} schematic with Hdl21")
    subprocess.run([str(HDL_PYTHON), "-m", "vinprim.netlist.build", str(tmp_path), name], check=True, cwd=ROOT,
                   capture_output=True)
    found = flat_devices((tmp_path / f"{name}.spice").read_text(), name)
    print(f"{name}: {dict(found)}")
    assert found == expected_devices(REGFILE_TILES[name])


def test_subcircuit_parser_expands_instances():
    text = (".SUBCKT cell a b\nXM1 a b b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1\n.ends\n"
            ".SUBCKT top a b\nXc1 a b cell\nXc2 b a cell\n.ends\n")
    assert flat_devices(text, "top") == Counter({("nfet_01v8", 0.42, 0.15): 2})


# Labels

@pytest.mark.parametrize("name", list(CELLS))
def test_tile_labels_every_port_once_on_metal(name):
    params = CELLS[name]
    layout, top = built(name, params)
    print(f"checking the port labels of {name}")
    found = label_counts(layout, top)
    print(f"  {len(found)} labels")
    assert found == Counter(bitcell_ports(params))


def test_port_names_follow_rows_and_columns():
    ports = bitcell_ports(TILES["bitcell_tile_small"])
    print(f"bitcell_tile_small ports {ports}")
    assert ports == ("bla_0", "bla_b_0", "blb_b_0", "blb_0", "bla_1", "bla_b_1", "blb_b_1", "blb_1",
                     "wla_0", "wlb_0", "vdd", "vss")


# Outline

@pytest.mark.parametrize("name", list(CELLS))
def test_tile_area_follows_the_cell(name):
    params = CELLS[name]
    layout, top = built(name, params)
    plan = bitcell.plan(params.cell)
    box = top.dbbox()
    array = params.columns * plan.width * params.rows * plan.height
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height() / params.bits:.2f} um2 "
          f"a bit, cell {plan.width} x {plan.height} um")
    assert box.width() == pytest.approx(params.columns * plan.width + 2 * bitcell.TAP_COLUMN)
    assert box.width() * box.height() > array
