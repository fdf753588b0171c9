"""Register file pattern deck and post script"""

import re

import numpy as np
import pytest

from test_column_pattern import FALL, ROOT, SENSE, TAU, VDD, hand_split, load, record
from vinprim.regfile import pattern
from vinprim.regfile.block import CELLS

CASES = ROOT / "tests" / "cases" / "pattern"
BITS = 8

deck_writer = load(ROOT / "benches" / "pattern_deck.py", "pattern_deck")
post_script = load(ROOT / "benches" / "pattern.py", "pattern_post")


def write(waves, folder):
    names = ["time"] + [f"v({name})" for name in post_script.LINES]
    columns = [waves["time"]] + [waves[name] for name in post_script.LINES]
    with open(folder / post_script.FILE_NAME, "w") as handle:
        handle.write(" ".join(name.ljust(17) for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return folder


def block_record(**options):
    waves = record(columns=tuple(range(BITS)), **options)
    waves["time"][0] = 0.0
    return waves


# The deck

def test_committed_deck_is_the_generated_one():
    print("writing the pattern deck again and comparing it with the committed one")
    assert deck_writer.deck() == (ROOT / "benches" / "pattern.sp").read_text()


def test_deck_joins_the_block_in_its_port_order():
    line = next(line for line in deck_writer.deck().splitlines() if line.startswith("xdut "))
    nets = line.split()[1:-1]
    ports = CELLS["regfile"].ports
    print(f"{len(ports)} ports, {len(nets)} nets")
    assert line.split()[-1] == "regfile"
    assert len(nets) == len(ports)
    for port, net in zip(ports, nets):
        assert net == {"clka": "clk", "clkb_port": "clk"}.get(port, port), f"port {port} joins {net}"


def evaluate(text: str, period: float, vdd: float = VDD) -> float:
    """A number or brace expression of the deck, in period and vdd."""
    text = text.strip("{}")
    names = set(re.findall(r"[a-z_]+", text)) - {"e"}
    if re.search(r"[^0-9a-z_.+\-*/() ]", text) or not names <= {"period", "vdd"}:
        raise AssertionError(f"unexpected expression {text}")
    return float(eval(text, {"__builtins__": {}}, {"period": period, "vdd": vdd}))


@pytest.mark.parametrize("megahertz", [100, 200])
def test_deck_inputs_change_where_the_pattern_says(megahertz):
    period = 1e-6 / megahertz
    print(f"evaluating every input source at {megahertz} MHz")
    sources = {line.split()[1]: line for line in deck_writer.deck().splitlines() if re.match(r"v(addr|we|din)", line)}
    assert len(sources) == 2 * (3 + 1 + BITS)
    for port in pattern.PORTS:
        for name, steps in pattern.inputs(port, period=period).items():
            net = name.replace("_", f"{port}_", 1) if "_" in name else f"{name}{port}"
            body = re.search(r"pwl\((.*)\)", sources[net]).group(1)
            points = re.findall(r"\{[^}]*\}|\S+", body)
            times = [evaluate(text, period) for text in points[0::2]]
            levels = [evaluate(text, period) for text in points[1::2]]
            # Each change is a pair of points, the old level at its time and the new one 50 ps on
            changes = [(times[index], levels[index + 1]) for index in range(1, len(times), 2)]
            wanted = [(time, value * VDD) for (time, value), (_, last) in zip(steps[1:], steps) if value != last]
            assert levels[0] == steps[0][1] * VDD, net
            assert [time for time, _ in changes] == pytest.approx([time for time, _ in wanted]), net
            assert [level for _, level in changes] == [level for _, level in wanted], net


def test_deck_gives_a_default_clock_that_a_row_can_replace():
    text = deck_writer.deck()
    assert ".param clock_mhz = 100" in text
    assert "{clock_mhz}" in text
    assert re.search(r"tran 20p \$&stop", text)


# The post script

def test_post_script_prints_the_three_figures_for_eight_columns(tmp_path, capsys):
    folder = write(block_record(), tmp_path)
    assert post_script.main(["pattern.py", str(folder), "tt_1v80_27"]) == 0
    out = capsys.readouterr().out
    print(out[-300:])
    assert "errors = 0" in out
    assert out.count("port a column 7") == sum(read.port == "a" for read in pattern.reads())
    split = float(re.search(r"min_split_mv = (\S+)", out).group(1))
    early = float(re.search(r"min_early_split_mv = (\S+)", out).group(1))
    assert split == pytest.approx(hand_split(FALL, 0) * 1e3, abs=2)
    assert early == pytest.approx(hand_split(FALL, 5 * 103.9e-12) * 1e3, abs=2)


def test_post_script_reads_a_200_mhz_run(tmp_path, capsys):
    folder = write(block_record(period=5e-9), tmp_path)
    assert post_script.main(["pattern.py", str(folder), "tt_1v80_27", "200.0"]) == 0
    out = capsys.readouterr().out
    assert "200 MHz clock" in out and "errors = 0" in out


@pytest.mark.parametrize("recorded, told", [(5e-9, "100"), (10e-9, "200")], ids=["fast_as_slow", "slow_as_fast"])
def test_post_script_refuses_a_clock_it_was_not_told(recorded, told, tmp_path, capsys):
    folder = write(block_record(period=recorded), tmp_path)
    assert post_script.main(["pattern.py", str(folder), "tt_1v80_27", told]) == 1
    assert "clock edge" in capsys.readouterr().err


def test_wrong_bit_in_the_last_column_counts(tmp_path, capsys):
    waves = block_record()
    read = pattern.reads()[3]
    edge = pattern.rising_edge(read.cycle)
    due = pattern.rising_edge(read.cycle + 1) - pattern.INPUT_DELAY
    name = f"dout{read.port}_7"
    waves[name] = np.where(np.abs(waves["time"] - due) < 0.2e-9, VDD - waves[name], waves[name])
    print(f"flipping {name} around {due * 1e9:.2f} ns, read of cycle {read.cycle} from {edge * 1e9:.2f} ns")
    assert post_script.main(["pattern.py", str(write(waves, tmp_path)), "tt_1v80_27"]) == 0
    assert "errors = 1" in capsys.readouterr().out


@pytest.mark.parametrize("column", [0, 7])
def test_least_split_is_taken_from_either_end_column(column, tmp_path, capsys):
    waves = block_record()
    read = pattern.reads()[2]
    edge = pattern.rising_edge(read.cycle)
    sense = edge + SENSE
    bit = (read.word >> column) & 1
    high = f"bl{read.port}_{column}" if bit else f"bl{read.port}_b_{column}"
    # Pull the line that must stay high down by 40 mV over the read, so only this column's split shrinks
    window = (waves["time"] >= edge) & (waves["time"] < sense + 0.1e-9)
    waves[high] = np.where(window, VDD - 0.04, waves[high])
    assert post_script.main(["pattern.py", str(write(waves, tmp_path)), "tt_1v80_27"]) == 0
    split = float(re.search(r"min_split_mv = (\S+)", capsys.readouterr().out).group(1))
    assert split == pytest.approx(hand_split(FALL, 0) * 1e3 - 40, abs=2)


@pytest.mark.parametrize("case, corner, clock, message", [
    ("none", "tt_1v80_27", None, "no waveform file"),
    ("garbled", "tt_1v80_27", None, "unreadable line"),
    ("garbled", "nokit_corner", None, "no preamplifier time constant"),
    ("garbled", "tt_1v80_27", "fast", "not a number"),
    ("garbled", "tt_1v80_27", "0", "outside"),
])
def test_post_script_fails_on_bad_input(case, corner, clock, message, capsys):
    arguments = ["pattern.py", str(CASES / case), corner] + ([clock] if clock else [])
    assert post_script.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_tau_of_a_run_with_a_suffix_is_its_corner_tau():
    assert pattern.corner_tau("ss_1v60_125_clock_mhz_200.0") == pytest.approx(136.2e-12)
    assert pattern.clock_period(None) == pattern.PERIOD
    assert pattern.clock_period("200.0") == pytest.approx(5e-9)
    print(f"time constant of the stand-in record {TAU * 1e12:.0f} ps")


# The guide's plot

plot_script = load(ROOT / "doc" / "pattern_plot.py", "pattern_plot")


def test_plot_shows_the_read_words(tmp_path):
    folder = write(block_record(), tmp_path)
    waves = block_record()
    found = plot_script.words(waves["time"], waves, VDD, "a", pattern.PERIOD)
    wanted = {read.cycle: read.word for read in pattern.reads() if read.port == "a"}
    print(f"words of port A at the reads: {[found[cycle][1] for cycle in wanted]}")
    assert all(found[cycle][1] == word for cycle, word in wanted.items())
    target = tmp_path / "pattern.png"
    assert plot_script.main([str(folder / post_script.FILE_NAME), str(target)]) == 0
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("arguments, message", [
    (["missing.txt"], "no waveform file"),
    ([str(CASES / "garbled" / "pattern.txt")], "unreadable line"),
    ([str(CASES / "garbled" / "pattern.txt"), "--column", "8"], "outside"),
])
def test_plot_fails_on_bad_input(arguments, message, tmp_path, capsys):
    assert plot_script.main([arguments[0], str(tmp_path / "out.png")] + arguments[1:]) == 1
    assert message in capsys.readouterr().err
