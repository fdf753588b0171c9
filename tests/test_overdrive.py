"""Overdrive post script"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 2e-9
FIRST_EDGE = 1e-9
STOP = 68.99e-9
EDGES = 34


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


overdrive = load(ROOT / "benches" / "overdrive.py", "overdrive_post")
standin = load(ROOT / "tests" / "cases" / "overdrive" / "run.py", "overdrive_standin")


# Synthetic waveforms in the deck's wrdata format

def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def targets():
    """Whether q is high after each of the 34 edges, warm-up included."""
    decisions = [high for _, high in overdrive.schedule()]
    return [decisions[0]] * overdrive.WARMUP + decisions


def differential(time):
    offset = 0.1025 - 0.005 * (time >= 21e-9) - 0.2 * (time >= 35e-9) + 0.005 * (time >= 53e-9)
    amplitude = 0.0975 + 0.005 * (time >= 21e-9) - 0.2 * (time >= 35e-9) - 0.005 * (time >= 53e-9)
    return offset + amplitude * np.cos(2 * math.pi * 250e6 * (time - FIRST_EDGE))


def write_waveform(
    path: Path,
    delay=150e-12,
    delays=None,
    qb_delays=None,
    levels=None,
    qb_levels=None,
    width=20e-12,
    step=5e-12,
    stop=STOP,
    input_error=None,
    swap_outputs=False,
):
    """Write an ideal comparator's run; delays and levels are keyed by decision, 0 to 31."""
    time = np.arange(0.0, stop + step / 2, step)
    edges = FIRST_EDGE + PERIOD * np.arange(EDGES)
    clock = np.zeros_like(time)
    for edge in edges:
        clock += ramp(time, edge, 20e-12) - ramp(time, edge + PERIOD / 2, 20e-12)
    clock *= VDD

    high = targets()
    q_levels = [VDD if value else 0.0 for value in high]
    qb_levels_all = [VDD - level for level in q_levels]
    for index, level in (levels or {}).items():
        q_levels[overdrive.WARMUP + index] = level
    for index, level in (qb_levels or {}).items():
        qb_levels_all[overdrive.WARMUP + index] = level

    def output(levels_all, own_delays):
        wave = np.full_like(time, levels_all[0])
        for number in range(1, EDGES):
            index = number - overdrive.WARMUP
            lag = (own_delays or {}).get(index, (delays or {}).get(index, delay))
            wave += (levels_all[number] - levels_all[number - 1]) * ramp(time, edges[number] + lag, width)
        return wave

    q = output(q_levels, None)
    qb = output(qb_levels_all, qb_delays)
    if swap_outputs:
        q, qb = qb, q

    split = differential(time)
    if input_error:
        index, error = input_error
        edge = edges[overdrive.WARMUP + index]
        split = split + error * (np.abs(time - edge) < PERIOD / 4)
    columns = [time, clock, q, qb, np.full_like(time, VDD), VDD - 0.1 + split / 2, VDD - 0.1 - split / 2]
    with open(path, "w") as handle:
        handle.write(" ".join(name.ljust(17) for name in overdrive.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")
    return path


def post(path, capsys):
    status = overdrive.main(["overdrive.py", str(path)])
    captured = capsys.readouterr()
    return status, standin.figures(captured.out), captured.out + captured.err


# Decisions

def test_ideal_run_has_no_errors(tmp_path, capsys):
    print("an ideal comparator with a 150 ps clock-to-q")
    status, figures, _ = post(write_waveform(tmp_path / "overdrive.txt"), capsys)
    assert status == 0
    assert figures["errors"] == 0
    assert figures["tcq_ps"] == pytest.approx(150, abs=0.1)


def test_one_wrong_decision_counts_once(tmp_path, capsys):
    print("decision 3 (+5 mV after +200 mV) comes out low")
    status, figures, _ = post(write_waveform(tmp_path / "overdrive.txt", levels={3: 0.0}, qb_levels={3: VDD}), capsys)
    assert status == 0
    assert figures["errors"] == 1


def test_inverted_sense_counts_every_decision(tmp_path, capsys):
    print("q and qb exchanged")
    status, figures, _ = post(write_waveform(tmp_path / "overdrive.txt", swap_outputs=True), capsys)
    assert status == 0
    assert figures["errors"] == 32


@pytest.mark.parametrize(
    "output, index, level, errors",
    [
        ("q", 3, 0.9 * VDD + 1e-3, 0),
        ("q", 3, 0.9 * VDD - 1e-3, 1),
        ("q", 19, 0.1 * VDD - 1e-3, 0),
        ("q", 19, 0.1 * VDD + 1e-3, 1),
        ("qb", 3, 0.1 * VDD - 1e-3, 0),
        ("qb", 3, 0.1 * VDD + 1e-3, 1),
        ("q", 3, VDD / 2, 1),
    ],
)
def test_rail_threshold_at_the_sampling_instant(tmp_path, capsys, output, index, level, errors):
    print(f"{output} of decision {index} held at {level:.3f} V")
    key = "levels" if output == "q" else "qb_levels"
    status, figures, _ = post(write_waveform(tmp_path / "overdrive.txt", **{key: {index: level}}), capsys)
    assert status == 0
    assert figures["errors"] == errors


# Clock-to-q

@pytest.mark.parametrize("first, second", [(150e-12, 190e-12), (190e-12, 150e-12)])
def test_worst_clock_to_q_is_the_largest_in_either_order(tmp_path, capsys, first, second):
    print(f"decisions 9 and 11 at {first * 1e12:.0f} and {second * 1e12:.0f} ps")
    path = write_waveform(tmp_path / "overdrive.txt", delay=120e-12, delays={9: first, 11: second})
    status, figures, _ = post(path, capsys)
    assert status == 0
    assert figures["tcq_ps"] == pytest.approx(190, abs=0.1)


@pytest.mark.parametrize("q_delay, qb_delay", [(150e-12, 175e-12), (175e-12, 150e-12)])
def test_clock_to_q_takes_the_later_of_q_and_qb(tmp_path, capsys, q_delay, qb_delay):
    print(f"decision 27 with q at {q_delay * 1e12:.0f} ps and qb at {qb_delay * 1e12:.0f} ps")
    path = write_waveform(tmp_path / "overdrive.txt", delay=120e-12, delays={27: q_delay}, qb_delays={27: qb_delay})
    status, figures, _ = post(path, capsys)
    assert status == 0
    assert figures["tcq_ps"] == pytest.approx(175, abs=0.1)


def test_hold_decisions_are_not_timed(tmp_path, capsys):
    print("a slow +200 mV decision and a slow hold decision leave tcq alone")
    path = write_waveform(tmp_path / "overdrive.txt", delays={0: 600e-12, 3: 600e-12, 10: 600e-12})
    status, figures, _ = post(path, capsys)
    assert status == 0
    assert figures["tcq_ps"] == pytest.approx(150, abs=0.1)


def test_clock_to_q_is_measured_from_the_rising_edge(tmp_path, capsys):
    print("outputs that follow the falling edge by 150 ps must read 1150 ps")
    status, figures, _ = post(write_waveform(tmp_path / "overdrive.txt", delay=1150e-12), capsys)
    assert status == 0
    assert figures["errors"] == 0
    assert figures["tcq_ps"] == pytest.approx(1150, abs=0.1)
    assert figures["tcq_ps"] != pytest.approx(150, abs=1)


@pytest.mark.parametrize("margin, passes", [(-2e-12, True), (2e-12, False)])
def test_toggle_just_before_and_after_the_sampling_instant(tmp_path, capsys, margin, passes):
    due = PERIOD - overdrive.SETTLE
    print(f"decision 13 crosses {margin * 1e12:+.0f} ps from the sampling instant")
    path = write_waveform(tmp_path / "overdrive.txt", delays={13: due + margin}, width=2e-12, step=1e-12)
    status, figures, output = post(path, capsys)
    if passes:
        assert status == 0
        assert figures["errors"] == 0
        assert figures["tcq_ps"] == pytest.approx((due + margin) * 1e12, abs=0.1)
    else:
        assert status == 0
        assert figures["errors"] == 1
        assert "tcq_ps" not in figures
        assert "undecided" in output


def test_a_toggle_that_never_comes_is_undecided(tmp_path, capsys):
    print("decision 25 (+5 mV after -200 mV) stays low")
    path = write_waveform(tmp_path / "overdrive.txt", levels={25: 0.0}, qb_levels={25: VDD})
    status, figures, output = post(path, capsys)
    assert status == 0
    assert figures["errors"] == 1
    assert "tcq_ps" not in figures
    assert "[25]" in output


# Stimulus and input files

@pytest.mark.parametrize("error, passes", [(0.4e-3, True), (0.6e-3, False)])
def test_stimulus_must_match_the_pattern(tmp_path, capsys, error, passes):
    print(f"input of decision 17 off by {error * 1e3:.1f} mV")
    status, _, output = post(write_waveform(tmp_path / "overdrive.txt", input_error=(17, error)), capsys)
    assert (status == 0) == passes
    if not passes:
        assert "decision 17" in output


def test_missing_file_fails(tmp_path, capsys):
    status, figures, output = post(tmp_path / "overdrive.txt", capsys)
    assert status != 0
    assert "errors" not in figures
    assert "no waveform file" in output


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "overdrive.txt"
    path.write_text("")
    status, figures, _ = post(path, capsys)
    assert status != 0
    assert not figures


def test_header_only_fails(tmp_path, capsys):
    path = tmp_path / "overdrive.txt"
    path.write_text(" ".join(overdrive.COLUMNS) + "\n")
    status, figures, _ = post(path, capsys)
    assert status != 0
    assert not figures


def test_garbled_line_fails(tmp_path, capsys):
    path = write_waveform(tmp_path / "overdrive.txt")
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:30] + "x" + lines[5000][31:]
    path.write_text("\n".join(lines) + "\n")
    status, figures, output = post(path, capsys)
    assert status != 0
    assert not figures
    assert "unreadable" in output


def test_short_line_fails(tmp_path, capsys):
    path = write_waveform(tmp_path / "overdrive.txt")
    lines = path.read_text().splitlines()
    lines[5000] = " ".join(lines[5000].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    status, figures, _ = post(path, capsys)
    assert status != 0
    assert not figures


def test_wrong_columns_fail(tmp_path, capsys):
    path = write_waveform(tmp_path / "overdrive.txt")
    text = path.read_text().replace("v(qb)", "v(qx)", 1)
    path.write_text(text)
    status, figures, output = post(path, capsys)
    assert status != 0
    assert not figures
    assert "columns" in output


def test_not_a_number_fails(tmp_path, capsys):
    path = write_waveform(tmp_path / "overdrive.txt")
    lines = path.read_text().splitlines()
    fields = lines[7000].split()
    fields[2] = "nan"
    lines[7000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures, _ = post(path, capsys)
    assert status != 0
    assert not figures


def test_cut_short_run_fails(tmp_path, capsys):
    print("a run that stops after 50 ns")
    status, figures, output = post(write_waveform(tmp_path / "overdrive.txt", stop=50e-9), capsys)
    assert status != 0
    assert not figures
    assert "rising clock edges" in output


def test_run_that_stops_before_the_last_decision_fails(tmp_path, capsys):
    print("a run that stops 30 ps before the next edge instead of 10 ps")
    status, figures, output = post(write_waveform(tmp_path / "overdrive.txt", stop=68.97e-9), capsys)
    assert status != 0
    assert not figures
    assert "ends before" in output


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert overdrive.main(["overdrive.py"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# The deck on the behavioural stand-ins

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overdrive")
    results = {}
    for cell, vdd in (
        ("comparator", 1.8),
        ("comparator", 1.4),
        ("inverted", 1.8),
        ("stuck", 1.8),
        ("slow", 1.8),
        ("resistor", 1.8),
        ("resistor", 1.4),
    ):
        print(f"simulating the deck on the {cell} stand-in at {vdd} V")
        results[cell, vdd] = standin.run(cell, folder / f"{cell}_{vdd}", vdd)
    return results


@pytest.mark.parametrize("vdd", [1.8, 1.4])
def test_deck_on_the_stand_in(runs, vdd):
    result = runs["comparator", vdd]
    assert result["returncode"] == 0, result["post_output"]
    assert result["post"]["errors"] == 0
    assert 100 < result["post"]["tcq_ps"] < 140


def test_deck_counts_an_inverted_stand_in(runs):
    result = runs["inverted", 1.8]
    assert result["returncode"] == 0, result["post_output"]
    assert result["post"]["errors"] == 32


def test_deck_catches_a_stuck_stand_in(runs):
    result = runs["stuck", 1.8]
    assert result["returncode"] == 0, result["post_output"]
    assert result["post"]["errors"] == 8
    assert "tcq_ps" not in result["post"]


def test_deck_times_a_slow_stand_in(runs):
    slow = runs["slow", 1.8]["post"]["tcq_ps"]
    fast = runs["comparator", 1.8]["post"]["tcq_ps"]
    assert slow - fast == pytest.approx(200, abs=5)


@pytest.mark.parametrize("vdd", [1.8, 1.4])
def test_supply_current_against_a_known_resistor(runs, vdd):
    print(f"{vdd} V across 1.8 kohm is {vdd / 1.8:.4f} mA")
    result = runs["resistor", vdd]
    assert result["deck"]["supply_ma"] == pytest.approx(vdd / 1.8, rel=1e-3)
