"""Column periphery checks"""

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from test_layout_counts import label_counts, layout_fingers, region, schematic_fingers
from vinprim import tech
from vinprim.layout import periphery_column, primitives
from vinprim.periphery import column
from vinprim.periphery.column import (BITLINE_B_X, BITLINE_X, CELLS, LENGTH_LIMITS, MOST_FINGERS,
                                      PITCH_LENGTH_LIMITS, VSS_X, WIDTH_LIMITS, OutputBuffer, Precharge,
                                      WriteDriver)
from vinprim.primitives.params import TILES

CASES = ROOT / "tests" / "cases" / "periphery_column"
STEP = tech.GRID

# Every size argument of each class with its limits
LIMITS = {
    Precharge: {"pull_up_width": WIDTH_LIMITS, "equaliser_width": WIDTH_LIMITS, "length": PITCH_LENGTH_LIMITS},
    WriteDriver: {"stack_width": WIDTH_LIMITS, "inverter_n_width": WIDTH_LIMITS, "inverter_p_width": WIDTH_LIMITS,
                  "length": PITCH_LENGTH_LIMITS},
    OutputBuffer: {"first_n_width": WIDTH_LIMITS, "first_p_width": WIDTH_LIMITS, "second_n_width": WIDTH_LIMITS,
                   "second_p_width": WIDTH_LIMITS, "length": LENGTH_LIMITS},
}


def built(name: str, params) -> tuple[db.Layout, db.Cell]:
    print(f"drawing {name} with {params}")
    layout, top = periphery_column.build(name, params)
    layout.update()
    return layout, top


# Parameter checks

LIMIT_CASES = [(kind, name, round(least - STEP, 3)) for kind, limits in LIMITS.items()
               for name, (least, _) in limits.items()] + \
              [(kind, name, round(most + STEP, 3)) for kind, limits in LIMITS.items()
               for name, (_, most) in limits.items()]
OTHER_CASES = [
    (Precharge, "pull_up_width", 1.2625),
    (Precharge, "length", 0.155),
    (WriteDriver, "stack_width", True),
    (WriteDriver, "length", "0.15"),
    (OutputBuffer, "second_fingers", 0),
    (OutputBuffer, "second_fingers", MOST_FINGERS + 1),
    (OutputBuffer, "second_fingers", 2.0),
    (OutputBuffer, "second_fingers", True),
    (OutputBuffer, "length", 0.165),
]


@pytest.mark.parametrize("kind, argument, value", LIMIT_CASES + OTHER_CASES,
                         ids=[f"{kind.__name__}.{name}={value!r}" for kind, name, value in LIMIT_CASES + OTHER_CASES])
def test_bad_argument_is_named(kind, argument, value):
    print(f"making a {kind.__name__} with {argument}={value!r}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        kind(**{argument: value})


@pytest.mark.parametrize("kind", list(LIMITS), ids=[kind.__name__ for kind in LIMITS])
@pytest.mark.parametrize("end", [0, 1], ids=["least", "most"])
def test_limits_themselves_pass(kind, end):
    values = {name: limits[end] for name, limits in LIMITS[kind].items()}
    if kind is OutputBuffer:
        values["second_fingers"] = (1, MOST_FINGERS)[end]
    print(f"making a {kind.__name__} with {values}")
    params = kind(**values)
    for name, value in values.items():
        assert getattr(params, name) == value


@pytest.mark.parametrize("kind", list(LIMITS), ids=[kind.__name__ for kind in LIMITS])
def test_other_kit_is_refused(kind):
    print(f"making a {kind.__name__} for nokit")
    with pytest.raises(ValueError, match="^kit:"):
        kind(kit="nokit")


def test_signed_off_cells_are_the_three():
    print(f"cells: {sorted(CELLS)}")
    assert {name: type(params) for name, params in CELLS.items()} == {
        "regfile_precharge": Precharge, "regfile_write_driver": WriteDriver, "regfile_output_buffer": OutputBuffer}


def test_unknown_parameters_are_refused():
    print("drawing a column cell from a bitcell's parameters")
    with pytest.raises(ValueError, match="^periphery:"):
        periphery_column.build("regfile_precharge", object())


# Devices

def expected_devices(params) -> Counter:
    """Fingers by (kind, finger width, length)."""
    length = params.length
    if isinstance(params, Precharge):
        return Counter({("pfet_01v8", params.pull_up_width, length): 2}) + \
            Counter({("pfet_01v8", params.equaliser_width, length): 1})
    if isinstance(params, WriteDriver):
        return Counter({("nfet_01v8", params.stack_width, length): 4}) + \
            Counter({("nfet_01v8", params.inverter_n_width, length): 1}) + \
            Counter({("pfet_01v8", params.inverter_p_width, length): 1})
    fingers = params.second_fingers
    return Counter({("nfet_01v8", params.first_n_width, length): 1}) + \
        Counter({("pfet_01v8", params.first_p_width, length): 1}) + \
        Counter({("nfet_01v8", params.second_n_width, length): fingers}) + \
        Counter({("pfet_01v8", params.second_p_width, length): fingers})


VARIANTS = {
    **CELLS,
    "precharge_wide": Precharge(pull_up_width=2.0, equaliser_width=1.26, length=0.2),
    "write_driver_narrow": WriteDriver(stack_width=0.42, inverter_n_width=0.65, inverter_p_width=1.0, length=0.18),
    "output_buffer_three": OutputBuffer(second_n_width=0.55, second_p_width=1.1, second_fingers=3, length=0.3),
}


@pytest.mark.parametrize("name", list(VARIANTS))
def test_layout_draws_every_finger(name):
    params = VARIANTS[name]
    layout, top = built(name, params)
    drawn = layout_fingers(layout, top)
    gates = (region(layout, top, "poly") & region(layout, top, "diff")).merged().count()
    wanted = expected_devices(params)
    print(f"{name}: {gates} gates, {dict(drawn)}, expected {dict(wanted)}")
    assert gates == sum(wanted.values())
    assert drawn == wanted


@pytest.mark.parametrize("name", list(CELLS))
def test_schematic_holds_every_device(name, schematics):
    text = (schematics / f"{name}.spice").read_text()
    found = schematic_fingers(text)
    subcircuit = re.search(r"^\.SUBCKT (\S+) (.*)$", text, re.M | re.I)
    print(f"{name}: {dict(found)}, ports {subcircuit.group(2)}")
    assert found == expected_devices(CELLS[name])
    assert subcircuit.group(1) == name
    assert tuple(subcircuit.group(2).split()) == CELLS[name].ports


# Labels and outline

@pytest.mark.parametrize("name", list(CELLS))
def test_every_port_is_labelled_once_on_metal(name):
    params = CELLS[name]
    layout, top = built(name, params)
    found = label_counts(layout, top)
    print(f"{name}: labels {dict(found)}")
    assert found == Counter(params.ports)


def line_spans(layout: db.Layout, top: db.Cell, y: float) -> list[tuple[float, float]]:
    """The x spans of met2 that crosses a thin strip at height y."""
    strip = db.Region(db.DBox(-2.0, y - 0.001, 2.0, y + 0.001).to_itype(layout.dbu))
    crossing = (region(layout, top, "met2") & strip).merged()
    return sorted((round(p.bbox().left * layout.dbu, 3), round(p.bbox().right * layout.dbu, 3))
                  for p in crossing.each())


def span(x: float) -> tuple[float, float]:
    return round(x - column.LINE_WIDTH / 2, 3), round(x + column.LINE_WIDTH / 2, 3)


PITCH_CELLS = ["regfile_precharge", "regfile_write_driver"]


@pytest.mark.parametrize("name", PITCH_CELLS)
def test_lines_reach_the_top_edge_at_the_array_positions(name):
    layout, top = built(name, CELLS[name])
    box = top.dbbox()
    found = line_spans(layout, top, box.top - 0.002)
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um, met2 at the top edge {found}")
    assert box.left == pytest.approx(-column.COLUMN_WIDTH / 2)
    assert box.right == pytest.approx(column.COLUMN_WIDTH / 2)
    assert box.bottom == pytest.approx(0)
    assert found == [span(BITLINE_X), span(BITLINE_B_X), span(VSS_X)]


@pytest.mark.parametrize("name", PITCH_CELLS)
def test_lines_meet_column_zero_of_the_array(name):
    layout, top = built(name, CELLS[name])
    ours = line_spans(layout, top, top.dbbox().top - 0.002)
    print("drawing bitcell_tile_large")
    tile_layout, tile = primitives.build("bitcell_tile_large", TILES["bitcell_tile_large"])
    centre = column.COLUMN_WIDTH / 2
    theirs = [(round(left - centre, 3), round(right - centre, 3))
              for left, right in line_spans(tile_layout, tile, 0.002) if 0 <= left and right <= centre + 0.1]
    print(f"{name}: {ours}, column 0 of the tile from its centre {theirs}")
    assert ours == theirs


@pytest.mark.parametrize("name", PITCH_CELLS)
def test_lines_run_unbroken_and_carry_their_labels(name):
    layout, top = built(name, CELLS[name])
    box = top.dbbox()
    met2 = region(layout, top, "met2")
    labels = {shape.text.string: shape.text.trans.disp.x * layout.dbu
              for shape in top.shapes(layout.layer(*tech.layer("met2_label"))).each() if shape.is_text()}
    for net, x in (("bl", BITLINE_X), ("bl_b", BITLINE_B_X), ("vss", VSS_X)):
        left, right = span(x)
        gap = db.Region(db.DBox(left, box.bottom, right, box.top).to_itype(layout.dbu)) - met2
        print(f"{name}: {net} at x = {x}, label at x = {labels.get(net)}, {gap.count()} gaps")
        assert gap.is_empty()
        assert labels[net] == pytest.approx(x)


# Write driver in ngspice

WRITE_FIGURES = ("bl_end", "bl_b_end")
TT_VDD = 1.8


def figures(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """The named 'name = number' lines of an ngspice run, or ValueError for one that is missing."""
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"figures: {', '.join(missing)} missing from the run")
    return values


def write_deck(netlist: Path, din: int, wen: int) -> str:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.exists():
        pytest.fail(f"{models} is missing")
    header = [f"* write driver at tt_1v80_27, din {din}, wen {wen}", f".lib {models} tt", ".temp 27",
              f".param vdd={TT_VDD} din={din} wen={wen}", f".include {netlist}"]
    body = (CASES / "write_driver.sp").read_text().splitlines()[1:]
    return "\n".join(header + body) + "\n"


@pytest.mark.parametrize("din, wen", [(0, 1), (1, 1), (0, 0), (1, 0)],
                         ids=["write_0", "write_1", "hold_0", "hold_1"])
def test_write_driver_pulls_the_right_line_only_while_wen_is_high(din, wen, schematics, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(write_deck(schematics / "regfile_write_driver.spice", din, wen))
    print(f"running the write driver at tt with din_q = {din} and wen = {wen}")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    values = figures(run.stdout, WRITE_FIGURES)
    print(f"  bl ends at {values['bl_end']:.4f} V and bl_b at {values['bl_b_end']:.4f} V")
    pulled = {"bl": wen == 1 and din == 0, "bl_b": wen == 1 and din == 1}
    for line, low in pulled.items():
        if low:
            assert values[f"{line}_end"] < 0.1
        else:
            assert values[f"{line}_end"] > TT_VDD - 0.1


def test_failed_measurement_is_not_a_figure():
    text = (CASES / "write_driver_failed_measure.txt").read_text()
    print("reading a run whose bl_end measurement failed")
    with pytest.raises(ValueError, match="bl_end"):
        figures(text, WRITE_FIGURES)
