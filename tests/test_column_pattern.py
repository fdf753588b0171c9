"""Register file pattern judge and the column post script"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from vinprim.regfile import pattern

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column"
VDD = 1.8
TAU = 100e-12
SENSE = 0.8e-9
FALL = 1.0e9


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "benches"))
column = load(ROOT / "benches" / "column.py", "column_post")


def record(wrong=(), reversed_reads=(), slow=None, stop=None, step=10e-12, period=pattern.PERIOD, columns=(0,)):
    """An ideal block: the clock rises through vdd/2 at the middle of each cycle, the line that
    must fall drops at 1 V/ns from 100 ps after each read's edge, sense rises 0.8 ns after the
    edge, and dout shows the read bit from 0.5 ns after the sense edge. wrong and reversed_reads
    name (cycle, port) reads with a wrong output or a reversed split, and slow maps a (cycle,
    port) read to its own falling rate."""
    stop = (len(pattern.PATTERN) + 0.5) * period if stop is None else stop
    # Put every point a hair past its nominal time, so a point on an edge counts as after it in
    # every cycle and not only where the rounding of the grid happens to allow it
    time = np.arange(0, int(round(stop / step)) + 1) * step + 1e-16
    phase = np.mod(time, period)
    waves = {"time": time, "clk": VDD * np.clip((phase - period / 2) / 50e-12 + 0.5, 0, 1)}
    for port in pattern.PORTS:
        waves[f"sense{port}"] = np.zeros_like(time)
        for column in columns:
            waves[f"bl{port}_{column}"] = np.full_like(time, VDD)
            waves[f"bl{port}_b_{column}"] = np.full_like(time, VDD)
            waves[f"dout{port}_{column}"] = np.zeros_like(time)
    for cycle in range(len(pattern.PATTERN)):
        edge = pattern.rising_edge(cycle, period)
        for port in pattern.PORTS:
            high = (time >= edge + SENSE) & (time < edge + period / 2)
            waves[f"sense{port}"] = np.where(high, VDD, waves[f"sense{port}"])
    for read in pattern.reads():
        edge = pattern.rising_edge(read.cycle, period)
        window = (time >= edge) & (time < edge + period / 2)
        rate = (slow or {}).get((read.cycle, read.port), FALL)
        drop = np.clip((time - edge - 100e-12) * rate, 0, VDD)
        for column in columns:
            bit = (read.word >> column) & 1
            if (read.cycle, read.port) in reversed_reads:
                bit = 1 - bit
            falling = f"bl{read.port}_b_{column}" if bit else f"bl{read.port}_{column}"
            waves[falling] = np.where(window, VDD - drop, waves[falling])
            shown = ((read.word >> column) & 1) ^ ((read.cycle, read.port) in wrong)
            valid = (time >= edge + SENSE + 0.5e-9) & (time < pattern.rising_edge(read.cycle + 1, period) + SENSE)
            waves[f"dout{read.port}_{column}"] = np.where(valid, VDD * shown, waves[f"dout{read.port}_{column}"])
    return waves


def hand_split(rate, before, step=10e-12):
    """The split at a time before the sense edge, for a line that starts falling at 100 ps. The
    sense step lies between two record points, so it crosses vdd/2 half a point early."""
    return max(0.0, (SENSE - step / 2 - before - 100e-12) * rate)


def test_clean_record_has_no_errors_and_the_hand_splits():
    result = pattern.judge(record(), VDD, TAU, [0])
    print(f"errors {result['errors']}, least split {result['min_split'] * 1e3:.1f} mV, "
          f"early {result['min_early_split'] * 1e3:.1f} mV")
    assert result["errors"] == 0
    assert result["min_split"] == pytest.approx(hand_split(FALL, 0), abs=2e-3)
    assert result["min_early_split"] == pytest.approx(hand_split(FALL, 5 * TAU), abs=2e-3)


def test_known_count_of_wrong_bits():
    reads = pattern.reads()
    wrong = {(reads[1].cycle, reads[1].port), (reads[7].cycle, reads[7].port)}
    assert pattern.judge(record(wrong=wrong), VDD, TAU, [0])["errors"] == 2


def test_reversed_split_reads_negative():
    first = pattern.reads()[0]
    result = pattern.judge(record(reversed_reads={(first.cycle, first.port)}), VDD, TAU, [0])
    print(f"least split with one reversed read {result['min_split'] * 1e3:.1f} mV")
    assert result["min_split"] < 0
    assert result["min_early_split"] < 0


@pytest.mark.parametrize("which", [0, -1])
def test_least_split_is_picked_in_either_order(which):
    read = pattern.reads()[which]
    result = pattern.judge(record(slow={(read.cycle, read.port): FALL / 4}), VDD, TAU, [0])
    assert result["min_split"] == pytest.approx(hand_split(FALL / 4, 0), abs=2e-3)
    assert result["min_early_split"] == pytest.approx(hand_split(FALL / 4, 5 * TAU), abs=2e-3)


def test_sense_edge_without_record_fails():
    print("the record stops before the last read's sense edge")
    waves = record(stop=pattern.rising_edge(len(pattern.PATTERN) - 1) + 0.2e-9)
    with pytest.raises(pattern.PatternError):
        pattern.judge(waves, VDD, TAU, [0])


def test_missing_sense_edge_fails():
    waves = record()
    waves["sensea"] = np.zeros_like(waves["time"])
    with pytest.raises(pattern.PatternError, match="no rising edge"):
        pattern.judge(waves, VDD, TAU, [0])


def test_forbidden_pattern_is_refused():
    with pytest.raises(pattern.PatternError, match="other port"):
        pattern.reads(((("write", 0, 1), ("write", 7, 1)), (("read", 7), ("write", 7, 0))))


def write(waves, path: Path) -> Path:
    names = ["time"] + [f"v({name})" for name in column.LINES]
    columns = [waves["time"]] + [waves[name] for name in column.LINES]
    with open(path, "w") as handle:
        handle.write(" ".join(name.ljust(17) for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return path


def test_post_script_prints_the_three_figures(tmp_path, capsys):
    waves = record()
    waves["time"][0] = 0.0
    write(waves, tmp_path / column.FILE_NAME)
    assert column.main(["column.py", str(tmp_path), "tt_1v80_27"]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "min_split_mv = " in out and "min_early_split_mv = " in out


@pytest.mark.parametrize("case, corner, message", [
    ("none", "tt_1v80_27", "no waveform file"),
    ("garbled", "tt_1v80_27", "unreadable line"),
    ("garbled", "nokit_corner", "no preamplifier time constant"),
])
def test_post_script_fails_on_bad_input(case, corner, message, capsys):
    assert column.main(["column.py", str(CASES / case), corner]) == 1
    assert message in capsys.readouterr().err


# The column deck

deck_writer = load(ROOT / "benches" / "column_deck.py", "column_deck")


def test_committed_deck_is_the_generated_one():
    print("writing the column deck again and comparing it with the committed one")
    assert deck_writer.deck() == (ROOT / "benches" / "column.sp").read_text()


def test_deck_joins_the_column_in_its_schematic_port_order():
    from vinprim.periphery import column_block
    line = next(line for line in deck_writer.deck().splitlines() if line.startswith("xdut "))
    nets = line.split()[1:-1]
    ports = column_block.CELLS["regfile_column"].ports
    print(list(zip(ports, nets)))
    assert len(nets) == len(ports)
    expected = {"bla": "bla_0", "bla_b": "bla_b_0", "blb": "blb_0", "blb_b": "blb_b_0", "clka": "clk", "clkb": "clk",
                "dina": "a_din_q_0", "dinb": "b_din_q_0", "douta": "qa", "doutb": "qb"}
    for port, net in zip(ports, nets):
        assert net == expected.get(port, port), f"port {port} joins {net}"


def test_deck_applies_each_input_after_the_edge_that_samples_the_last():
    steps = pattern.inputs("a")
    for name, values in steps.items():
        for time, _ in values[1:]:
            edge = round((time - pattern.INPUT_DELAY - pattern.PERIOD / 2) / pattern.PERIOD)
            assert time == pytest.approx(pattern.rising_edge(edge) + pattern.INPUT_DELAY), name
