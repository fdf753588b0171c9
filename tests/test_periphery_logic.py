"""Port logic checks"""

import importlib.util
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from test_bitcell import flat_devices
from test_layout_counts import layout_fingers, region
from vinprim import tech
from vinprim.layout import periphery_logic, primitives
from vinprim.periphery import logic
from vinprim.periphery.logic import (CELLS, DECODER_LIMITS, DELAY_CHAIN_LIMITS, LATCH_LIMITS, LENGTH, ROWS,
                                     WRITE_ENABLE_LIMITS, DelayChain, Decoder, InputLatches, Latch, WriteEnable)
from vinprim.primitives.params import REGFILE_TILES

PIN_METALS = ("met1", "met2", "met3")
STEP = tech.GRID
LEAST = tech.rule("difftap.2")


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load(ROOT / "tests" / "cases" / "periphery_logic" / "run.py", "periphery_logic_bench")


def built(name: str, params) -> tuple[db.Layout, db.Cell]:
    print(f"drawing {name}")
    layout, top = periphery_logic.build(name, params)
    layout.update()
    return layout, top


# Argument checks, each value one grid step or one count past a limit

def width_cases(cls, limits: dict) -> list:
    cases = []
    for name, most in limits.items():
        cases += [(cls, name, round(LEAST - STEP, 3)), (cls, name, round(most + STEP, 3)), (cls, name, LEAST + 0.0025)]
    return cases


ARGUMENT_CASES = (
    width_cases(Latch, LATCH_LIMITS) + width_cases(Decoder, DECODER_LIMITS)
    + width_cases(WriteEnable, WRITE_ENABLE_LIMITS) + width_cases(DelayChain, DELAY_CHAIN_LIMITS)
    + [(Latch, "n_width", True), (Decoder, "driver_p_width", "2"),
       (Decoder, "driver_fingers", 0), (Decoder, "driver_fingers", 9), (Decoder, "driver_fingers", 2.0),
       (WriteEnable, "driver_fingers", 0), (WriteEnable, "driver_fingers", 17),
       (DelayChain, "stages", 0), (DelayChain, "stages", 34), (DelayChain, "stages", 5), (DelayChain, "stages", True),
       (DelayChain, "last_fingers", 0), (DelayChain, "last_fingers", 17),
       (DelayChain, "taper", 0), (DelayChain, "taper", 9)]
)


@pytest.mark.parametrize("cls, argument, value", ARGUMENT_CASES,
                         ids=[f"{cls.__name__}-{argument}={value!r}" for cls, argument, value in ARGUMENT_CASES])
def test_bad_argument_is_named(cls, argument, value):
    print(f"making a {cls.__name__} with {argument}={value!r}")
    with pytest.raises(ValueError, match=f"^{argument}:"):
        cls(**{argument: value})


@pytest.mark.parametrize("cls", [Latch, Decoder, WriteEnable, DelayChain])
def test_another_kit_is_refused(cls):
    print(f"making a {cls.__name__} for nokit")
    with pytest.raises(ValueError, match="^kit:"):
        cls(kit="nokit")


def test_input_latches_refuse_another_kit_and_a_bad_latch():
    print("making the input latches for nokit and from a string")
    with pytest.raises(ValueError, match="^kit:"):
        InputLatches(Latch(kit="nokit"))
    with pytest.raises(ValueError, match="^latch:"):
        InputLatches("latch")


LIMIT_CELLS = {
    "least": {
        "regfile_latch": Latch(LEAST, LEAST),
        "regfile_decoder": Decoder(*([LEAST] * 4), 1, LEAST, LEAST),
        "regfile_write_enable": WriteEnable(*([LEAST] * 4), 1),
        "regfile_delay_chain": DelayChain(2, LEAST, LEAST, 1, 1),
    },
    "most": {
        "regfile_latch": Latch(**LATCH_LIMITS),
        "regfile_decoder": Decoder(**DECODER_LIMITS, driver_fingers=8),
        "regfile_write_enable": WriteEnable(**WRITE_ENABLE_LIMITS, driver_fingers=16),
        "regfile_delay_chain": DelayChain(32, **DELAY_CHAIN_LIMITS, last_fingers=16, taper=1),
    },
}


@pytest.mark.parametrize("end", list(LIMIT_CELLS))
def test_cells_at_their_limits_are_drawn(end):
    for name, params in LIMIT_CELLS[end].items():
        layout, top = built(f"{name}_{end}", params)
        box = top.dbbox()
        print(f"  {box.width():.3f} x {box.height():.3f} um")
        assert layout_fingers(layout, top) == expected_devices(params)


def test_delay_chain_tapers_to_its_last_stage():
    print(f"fingers of the default chain: {DelayChain().fingers}")
    assert DelayChain().fingers == (1, 1, 3, 9)
    assert DelayChain(stages=6, last_fingers=8, taper=2).fingers == (1, 1, 1, 2, 4, 8)


# Devices

def expected_devices(params) -> Counter:
    """Fingers by (kind, finger width, length), as both generators should draw them."""
    found = Counter()

    def add(n_width, p_width, count=1):
        found[("nfet_01v8", n_width, LENGTH)] += count
        found[("pfet_01v8", p_width, LENGTH)] += count

    if isinstance(params, Latch):
        add(params.n_width, params.p_width, 6)
    elif isinstance(params, InputLatches):
        found = Counter({key: 12 * count for key, count in expected_devices(params.latch).items()})
    elif isinstance(params, Decoder):
        add(params.inverter_n_width, params.inverter_p_width, 3)
        add(params.nand_n_width, params.nand_p_width, 4 * ROWS)
        add(params.driver_n_width, params.driver_p_width, params.driver_fingers * ROWS)
    elif isinstance(params, WriteEnable):
        add(params.nand_n_width, params.nand_p_width, 2)
        add(params.driver_n_width, params.driver_p_width, params.driver_fingers)
    elif isinstance(params, DelayChain):
        add(params.n_width, params.p_width, sum(params.fingers))
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_layout_holds_the_planned_devices(name):
    layout, top = built(name, CELLS[name])
    drawn = layout_fingers(layout, top)
    print(f"  {sum(drawn.values())} fingers, {dict(drawn)}")
    assert drawn == expected_devices(CELLS[name])


@pytest.mark.parametrize("name", list(CELLS))
def test_schematic_holds_the_planned_devices(name, schematics):
    text = (schematics / f"{name}.spice").read_text()
    found = flat_devices(text, name)
    print(f"{name}: {sum(found.values())} fingers in the schematic, {dict(found)}")
    assert found == expected_devices(CELLS[name])


@pytest.mark.parametrize("name", list(CELLS))
def test_schematic_ports_follow_the_table(name, schematics):
    text = (schematics / f"{name}.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line.upper().startswith(".SUBCKT")]
    ports = {words[1]: tuple(words[2:]) for words in lines}
    print(f"{name}: ports {' '.join(ports[name])}")
    assert ports[name] == logic.ports(CELLS[name])


# Labels and outline

def labels(layout: db.Layout, top: db.Cell) -> dict[str, list[tuple[str, float, float]]]:
    """Every label of the top cell by text, with its metal and place, each checked to lie on its metal."""
    found: dict[str, list] = {}
    for metal in PIN_METALS:
        metal_region = region(layout, top, metal)
        for shape in top.shapes(layout.layer(*tech.layer(f"{metal}_label"))).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            assert not metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), \
                f"{shape.text.string} on {metal} has no {metal} under it"
            found.setdefault(shape.text.string, []).append((metal, point.x * layout.dbu, point.y * layout.dbu))
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_every_port_is_labelled_once_on_metal(name):
    layout, top = built(name, CELLS[name])
    found = labels(layout, top)
    print(f"  {len(found)} labels: {' '.join(sorted(found))}")
    assert Counter({text: len(places) for text, places in found.items()}) == Counter(logic.ports(CELLS[name]))


def test_wordlines_line_up_with_the_tile_rows():
    layout, top = built("regfile_decoder", CELLS["regfile_decoder"])
    wordlines = {text: places[0] for text, places in labels(layout, top).items() if text.startswith("wl_")}
    decoder_right = top.dbbox().right
    print("drawing bitcell_tile_regfile")
    tile_layout, tile = primitives.build("bitcell_tile_regfile", REGFILE_TILES["bitcell_tile_regfile"])
    tile_layout.update()
    tile_labels = labels(tile_layout, tile)
    for row in range(ROWS):
        metal, x, y = wordlines[f"wl_{row}"]
        tile_y = tile_labels[f"wla_{row}"][0][2]
        print(f"  wl_{row} at y = {y:.3f} um on {metal}, wla_{row} at {tile_y:.3f} um")
        assert metal == "met1"
        assert y == pytest.approx(tile_y, abs=1e-6)
        assert x > decoder_right - 0.5


def test_decoder_spans_eight_bitcell_rows():
    layout, top = built("regfile_decoder", CELLS["regfile_decoder"])
    box = top.dbbox()
    print(f"  {box.width():.3f} x {box.height():.3f} um from y = {box.bottom:.3f} um")
    assert box.height() == pytest.approx(ROWS * logic.ROW_PITCH, abs=1.0)
    assert box.bottom < 0 < box.bottom + 0.5


def test_decoder_refuses_widths_that_do_not_fit_the_pitch():
    print("drawing a decoder frame taller than the row pitch")
    frame = periphery_logic.Frame(1.4, 2.4, pitch=logic.ROW_PITCH)
    with pytest.raises(ValueError, match="^widths:"):
        frame.height


# Logic on the schematic at tt

def high(value: float, vdd: float) -> bool:
    return value > 0.9 * vdd


def low(value: float, vdd: float) -> bool:
    return value < 0.1 * vdd


# (time in ns, q) for the latch deck: q follows d while clk is low (before 2 ns, 4 to 6 ns and
# after 8 ns) and holds while clk is high
LATCH_SAMPLES = [(1.0, 1), (1.5, 0), (1.95, 1), (3.0, 1), (3.45, 1), (3.9, 1), (5.0, 0), (5.9, 0), (7.0, 0),
                 (7.9, 0), (9.0, 1)]


@pytest.fixture(scope="module")
def logic_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("periphery_logic_netlist")
    print("writing the port logic schematics with Hdl21")
    return bench.schematics(folder)


def test_latch_follows_while_low_and_holds_while_high(logic_netlists, tmp_path):
    corner = "tt_1v80_27"
    vdd = bench.CORNERS[corner][1]
    print(f"simulating regfile_latch at {corner}")
    bench.simulate(tmp_path, "latch_logic.sp", logic_netlists, "regfile_latch", corner)
    columns = bench.waves(tmp_path / "latch_logic.txt")
    misses = []
    for at, wanted in LATCH_SAMPLES:
        q = bench.sample(columns, "v(q)", at * 1e-9)
        print(f"  {at:4.2f} ns: clk {bench.sample(columns, 'v(clk)', at * 1e-9):.2f} V, "
              f"d {bench.sample(columns, 'v(d)', at * 1e-9):.2f} V, q {q:.3f} V, wanted {wanted}")
        if not (high(q, vdd) if wanted else low(q, vdd)):
            misses.append(at)
    assert not misses, f"q is wrong at {misses} ns"


def test_decoder_raises_one_wordline_while_clk_is_high(logic_netlists, tmp_path):
    corner = "tt_1v80_27"
    vdd = bench.CORNERS[corner][1]
    print(f"simulating regfile_decoder at {corner}")
    bench.simulate(tmp_path, "decoder_logic.sp", logic_netlists, "regfile_decoder", corner)
    columns = bench.waves(tmp_path / "decoder_logic.txt")
    times = columns["time"]
    misses = []
    for word in range(ROWS):
        start, stop = word * 2e-9, (word + 1) * 2e-9
        during = [index for index, t in enumerate(times) if start <= t < stop]
        peaks = {row: max(columns[f"v(wl_{row})"][index] for index in during) for row in range(ROWS)}
        middle = bench.sample(columns, f"v(wl_{word})", start + 1.0e-9)
        before = bench.sample(columns, f"v(wl_{word})", start + 0.3e-9)
        after = bench.sample(columns, f"v(wl_{word})", start + 1.9e-9)
        others = max(peak for row, peak in peaks.items() if row != word)
        print(f"  address {word}: wl_{word} {before:.3f} V before clk, {middle:.3f} V while high, "
              f"{after:.3f} V after; other wordlines peak at {others:.3f} V")
        if not (low(before, vdd) and high(middle, vdd) and low(after, vdd) and low(others, vdd)):
            misses.append(word)
    assert not misses, f"wrong wordlines for addresses {misses}"


# Bench helpers

def test_wave_reader_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(q)\n0 0\n1e-9 garbled\n")
    print("reading a wave file with a word in place of a number")
    with pytest.raises(bench.BenchError, match="not numeric"):
        bench.waves(path)
    path.write_text("time v(q)\n0 0 0\n")
    with pytest.raises(bench.BenchError, match="values"):
        bench.waves(path)


def test_measure_reader_refuses_a_missing_or_failed_figure():
    print("reading .meas output with one figure failed and one missing")
    text = "d_to_q_rise = 1.5e-10 targ= 1e-9 trig= 8e-10\nd_to_q_fall = failed\n"
    with pytest.raises(bench.BenchError, match="d_to_q_fall"):
        bench.measures(text, ("d_to_q_rise", "d_to_q_fall"))
    with pytest.raises(bench.BenchError, match="clk_to_closed"):
        bench.measures("d_to_q_rise = 1.5e-10\n", ("d_to_q_rise", "clk_to_closed"))


def test_bench_refuses_an_unknown_corner():
    print("composing a deck at a corner that the specification does not name")
    with pytest.raises(bench.BenchError, match="^corner:"):
        bench.compose("latch_logic.sp", Path("."), "regfile_latch", "tt_1v00_0")
