"""Figure of merit post script and deck"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 1.5e-9
EDGES = 34
SUPPLY = 1e-3
GAIN = 2.1
SWING = 0.7
TAU = 45e-12
SPLIT = 5e-3


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Let the post script find the overdrive module beside it, as it does when signoff runs it
sys.path.insert(0, str(ROOT / "benches"))
merit = load(ROOT / "benches" / "merit.py", "merit_post")
standin = load(ROOT / "tests" / "cases" / "merit" / "run.py", "merit_standin")


# Synthetic records in the deck's wrdata format

def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def clock_wave(time, period, edges):
    clock = np.zeros_like(time)
    for number in range(edges):
        edge = (number + 0.5) * period
        clock += ramp(time, edge, 20e-12) - ramp(time, edge + period / 2, 20e-12)
    return VDD * clock


def pattern_split(time, period):
    changes = [(time >= (number + 0.5) * period) for number in (10, 17, 26)]
    offset = 0.1025 - 0.005 * changes[0] - 0.2 * changes[1] + 0.005 * changes[2]
    amplitude = 0.0975 + 0.005 * changes[0] - 0.2 * changes[1] - 0.005 * changes[2]
    return offset + amplitude * np.cos(math.pi * (time - period / 2) / period)


def write_table(path: Path, columns, values):
    with open(path, "w") as handle:
        handle.write(" ".join(name.ljust(17) for name in columns) + "\n")
        np.savetxt(handle, np.column_stack(values), fmt="%.10e")
    return path


def write_patterns(folder: Path, period=PERIOD, delay=300e-12, wrong=None, stop=None, current=None, step=2e-12):
    """An ideal comparator at the given period; current(time) gives i(vdd)."""
    stop = (EDGES + 0.5) * period - 10e-12 if stop is None else stop
    time = np.arange(0.0, stop + step / 2, step)
    time[-1] = min(time[-1], stop)
    decisions = [high for _, high in merit.schedule()]
    targets = [decisions[0]] * merit.WARMUP + decisions
    if wrong is not None:
        targets[merit.WARMUP + wrong] = not targets[merit.WARMUP + wrong]
    q = np.full_like(time, VDD if targets[0] else 0.0)
    for number in range(1, EDGES):
        change = (VDD if targets[number] else 0.0) - (VDD if targets[number - 1] else 0.0)
        q += change * ramp(time, (number + 0.5) * period + delay, 20e-12)
    split = pattern_split(time, period)
    supply = np.full_like(time, -SUPPLY) if current is None else current(time)
    values = [time, clock_wave(time, period, EDGES), q, VDD - q, np.full_like(time, VDD),
              VDD - 0.1 + split / 2, VDD - 0.1 - split / 2, supply]
    return write_table(folder / merit.PATTERN_FILE, merit.PATTERN_COLUMNS, values)


def write_regen(folder: Path, gain=GAIN, swing=SWING, tau=TAU, split=SPLIT, profile=None, stop=2.2e-9, edges=1,
                extra=None):
    """One latch cycle at 500 MHz; profile(time) overrides the swing while latching."""
    time = np.arange(0.0, stop + 0.25e-12, 0.5e-12)
    clock = clock_wave(time, 2e-9, edges)
    start = gain * split
    growth = start * np.exp(np.clip(time - 1e-9, 0.0, None) / tau)
    limit = swing if profile is None else profile(time)
    latched = np.minimum(growth, limit)
    output = np.where(time < 2e-9, latched, latched * np.exp(-(time - 2e-9) / 100e-12))
    if extra is not None:
        output = output + extra(time)
    values = [time, clock, VDD - 0.1 + split / 2 + 0 * time, VDD - 0.1 - split / 2 + 0 * time,
              1.4 + output / 2, 1.4 - output / 2]
    return write_table(folder / merit.REGEN_FILE, merit.REGEN_COLUMNS, values)


def post(folder, capsys):
    status = merit.main(["merit.py", str(folder)])
    captured = capsys.readouterr()
    return status, standin.figures(captured.out), captured.out + captured.err


def records(folder, **regen):
    write_patterns(folder)
    write_regen(folder, **regen)
    return folder


# Hand calculation

def test_hand_calculation():
    print("1.5 ns, 1.6 mW, A_v 2, 0.7 V swing, 45 ps")
    # f_ms = 1 / 1.5 ns = 666.667 MHz and T_c = 750 ps, so T_c / tau = 16.666667.
    # P_m = 0.7 / (2 x 0.2) x exp(-16.666667) = 1.75 x 5.777747e-8 = 1.011106e-7.
    # ln(1 / P_m) = 16.666667 - ln(1.75) = 16.666667 - 0.559616 = 16.107051.
    # F_c = 666.667e6 / 1.6e-3 x 16.107051 = 4.166667e11 x 16.107051 = 6.711271e12.
    result = merit.figure_of_merit(1.5e-9, 1.6e-3, 2.0, 0.7, 45e-12)
    assert result["fms"] == pytest.approx(666.667e6, rel=1e-6)
    assert result["pm"] == pytest.approx(1.011106e-7, rel=1e-6)
    assert result["fc"] == pytest.approx(6.711271e12, rel=1e-6)


def test_ideal_records_give_every_figure(tmp_path, capsys):
    print("1.5 ns period, 1 mA at 1.8 V, A_v 2.1, 0.7 V swing, 45 ps")
    status, figures, output = post(records(tmp_path), capsys)
    assert status == 0, output
    assert figures["fms_ghz"] == pytest.approx(1 / 1.5, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["av"] == pytest.approx(GAIN, rel=1e-6)
    assert figures["vswing_v"] == pytest.approx(SWING, rel=1e-6)
    assert figures["merit_tau_ps"] == pytest.approx(45, rel=1e-4)
    # P_m = 0.7 / 0.42 x exp(-750 / 45) = 1.666667 x 5.777747e-8 = 9.629578e-8
    # F_c = 666.667e6 / 1.8e-3 x (16.666667 - ln 1.666667) = 3.703704e11 x 16.155842 = 5.983645e12
    assert figures["pm"] == pytest.approx(9.629578e-8, rel=1e-4)
    assert figures["fc"] == pytest.approx(5.983645e12, rel=1e-4)


@pytest.mark.parametrize("period", [0.8e-9, 1.9e-9])
def test_frequency_follows_the_kept_period(tmp_path, capsys, period):
    print(f"records at {period * 1e9:.1f} ns")
    write_patterns(tmp_path, period=period)
    write_regen(tmp_path)
    status, figures, output = post(tmp_path, capsys)
    assert status == 0, output
    assert figures["fms_ghz"] == pytest.approx(1e-9 / period, rel=1e-6)
    expected = merit.figure_of_merit(period, VDD * SUPPLY, GAIN, SWING, TAU)
    assert figures["fc"] == pytest.approx(expected["fc"], rel=1e-4)


# Bounds of the formula

@pytest.mark.parametrize("probability, passes", [(0.999, True), (1.001, False)])
def test_probability_must_stay_below_one(probability, passes):
    print(f"P_m of {probability}")
    period, tau, swing = 1.5e-9, 45e-12, 0.7
    gain = swing * math.exp(-(period / 2) / tau) / (merit.V_RANGE * probability)
    if passes:
        result = merit.figure_of_merit(period, 1e-3, gain, swing, tau)
        assert result["pm"] == pytest.approx(probability, rel=1e-9)
        assert result["fc"] == pytest.approx(1 / period / 1e-3 * math.log(1 / probability), rel=1e-6)
    else:
        with pytest.raises(merit.BenchError, match="not positive"):
            merit.figure_of_merit(period, 1e-3, gain, swing, tau)


@pytest.mark.parametrize("name", ["period", "power", "gain", "swing", "tau"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_every_part_must_be_positive_and_finite(name, value):
    print(f"{name} of {value}")
    parts = {"period": 1.5e-9, "power": 1e-3, "gain": 2.0, "swing": 0.7, "tau": 45e-12}
    parts[name] = value
    with pytest.raises(merit.BenchError, match=name):
        merit.figure_of_merit(**parts)


# Patterns record

def test_a_wrong_decision_at_the_kept_period_fails(tmp_path, capsys):
    print("decision 25 comes out wrong")
    write_patterns(tmp_path, wrong=25)
    write_regen(tmp_path)
    status, figures, output = post(tmp_path, capsys)
    assert status != 0
    assert not figures
    assert "[25]" in output


def test_a_late_decision_at_the_kept_period_fails(tmp_path, capsys):
    print("outputs that settle after the sampling instant")
    write_patterns(tmp_path, delay=PERIOD - 15e-12)
    write_regen(tmp_path)
    status, figures, _ = post(tmp_path, capsys)
    assert status != 0
    assert not figures


@pytest.mark.parametrize("short, passes", [(0.5e-12, True), (2e-12, False)])
def test_record_must_cover_the_power_window(tmp_path, capsys, short, passes):
    stop = (EDGES + 0.5) * PERIOD - 10e-12 - short
    print(f"a patterns record that stops {short * 1e12:.1f} ps early")
    write_patterns(tmp_path, stop=stop, step=0.5e-12)
    write_regen(tmp_path)
    status, figures, output = post(tmp_path, capsys)
    if passes:
        assert status == 0, output
        assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    else:
        assert status != 0
        assert not figures
        assert "power window" in output


@pytest.mark.parametrize("offset, inside", [(-110e-12, 0.0), (-90e-12, 10e-12), (0.0, 100e-12)])
def test_power_window_starts_10_ps_before_the_first_decision(tmp_path, offset, inside):
    # An extra 1 mA for 100 ps raises the average over 32 periods by 1.8 mW x inside / 48 ns
    window = (merit.WARMUP + 0.5) * PERIOD - merit.POWER_LEAD
    begin = window + offset
    print(f"an extra 1 mA from {offset * 1e12:+.0f} ps for 100 ps about the start of the power window")

    def current(time):
        return -SUPPLY - SUPPLY * ((time >= begin) & (time < begin + 100e-12))

    path = write_patterns(tmp_path, current=current, step=1e-12)
    power = merit.pattern_figures(merit.load(path, merit.PATTERN_COLUMNS))["power"]
    expected = VDD * SUPPLY * (1 + inside / (32 * PERIOD))
    assert power == pytest.approx(expected, rel=3e-5)


@pytest.mark.parametrize("current", [0.0, 1e-3])
def test_power_must_be_drawn_from_the_supply(tmp_path, capsys, current):
    print(f"i(vdd) of {current * 1e3:+.0f} mA")
    write_patterns(tmp_path, current=lambda time: np.full_like(time, current))
    write_regen(tmp_path)
    status, figures, output = post(tmp_path, capsys)
    assert status != 0
    assert not figures
    assert "supply power" in output


# Regeneration record

@pytest.mark.parametrize("split, passes", [(9.9e-3, True), (10.1e-3, False), (0.0, False)])
def test_gain_needs_a_small_nonzero_input(tmp_path, capsys, split, passes):
    print(f"{split * 1e3:.1f} mV input for the gain")
    status, figures, output = post(records(tmp_path, split=split), capsys)
    if passes:
        assert status == 0, output
        assert figures["av"] == pytest.approx(GAIN, rel=1e-6)
    else:
        assert status != 0
        assert not figures
        assert "for the gain" in output


def test_inverted_preamplifier_fails(tmp_path, capsys):
    print("outp and outn exchanged")
    status, figures, output = post(records(tmp_path, gain=-GAIN), capsys)
    assert status != 0
    assert not figures
    assert "preamplifier gain" in output


@pytest.mark.parametrize("gain, passes", [(5.9, True), (6.1, False)])
def test_split_must_start_below_30_mv(tmp_path, capsys, gain, passes):
    print(f"{gain * SPLIT * 1e3:.1f} mV split before the edge")
    status, figures, output = post(records(tmp_path, gain=gain), capsys)
    if passes:
        assert status == 0, output
        assert figures["merit_tau_ps"] == pytest.approx(45, rel=1e-4)
    else:
        assert status != 0
        assert not figures
        assert "30 mV" in output


@pytest.mark.parametrize("swing, passes", [(0.301, True), (0.299, False)])
def test_split_must_reach_300_mv(tmp_path, capsys, swing, passes):
    print(f"latch swing of {swing * 1e3:.0f} mV")
    status, figures, output = post(records(tmp_path, swing=swing), capsys)
    if passes:
        assert status == 0, output
        assert figures["merit_tau_ps"] == pytest.approx(45, rel=1e-3)
        assert figures["vswing_v"] == pytest.approx(swing, rel=1e-6)
    else:
        assert status != 0
        assert not figures
        assert "300 mV" in output


@pytest.mark.parametrize("tau", [20e-12, 90e-12])
def test_time_constant_from_the_log_slope(tmp_path, capsys, tau):
    print(f"a latch with a {tau * 1e12:.0f} ps time constant")
    status, figures, output = post(records(tmp_path, tau=tau), capsys)
    assert status == 0, output
    assert figures["merit_tau_ps"] == pytest.approx(tau * 1e12, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.65, 0.72), (0.72, 0.65)])
def test_swing_is_the_largest_split_while_latching(tmp_path, capsys, first, second):
    print(f"latch split of {first} V, then {second} V")

    def profile(time):
        return np.where(time < 1.5e-9, first, second)

    status, figures, output = post(records(tmp_path, profile=profile), capsys)
    assert status == 0, output
    assert figures["vswing_v"] == pytest.approx(0.72, rel=1e-6)


@pytest.mark.parametrize("centre, counted", [(1.99e-9, True), (2.02e-9, False), (0.5e-9, False)])
def test_swing_ignores_the_split_outside_the_latch_phase(tmp_path, capsys, centre, counted):
    print(f"a 0.2 V bump at {centre * 1e9:.2f} ns")

    def extra(time):
        return 0.2 * (np.abs(time - centre) < 2e-12)

    status, figures, output = post(records(tmp_path, extra=extra), capsys)
    assert status == 0, output
    assert (figures["vswing_v"] > SWING + 0.1) == counted


@pytest.mark.parametrize("edges, stop, message", [(2, 4.2e-9, "2 rising"), (0, 2.2e-9, "0 rising"),
                                                  (1, 1.6e-9, "no falling")])
def test_regen_record_holds_one_latch_cycle(tmp_path, capsys, edges, stop, message):
    print(f"{edges} rising edges in a record of {stop * 1e9:.1f} ns")
    write_patterns(tmp_path)
    write_regen(tmp_path, edges=edges, stop=stop)
    status, figures, output = post(tmp_path, capsys)
    assert status != 0
    assert not figures
    assert message in output


# Missing and garbled input

@pytest.mark.parametrize("name", [merit.PATTERN_FILE, merit.REGEN_FILE])
def test_missing_record_fails(tmp_path, capsys, name):
    print(f"no {name}")
    records(tmp_path)
    (tmp_path / name).unlink()
    status, figures, output = post(tmp_path, capsys)
    assert status != 0
    assert not figures
    assert "no waveform file" in output


def garble(path: Path, how: str):
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    if how == "empty":
        path.write_text("")
    elif how == "header":
        path.write_text(lines[0] + "\n")
    elif how == "letter":
        lines[row] = lines[row][:30] + "x" + lines[row][31:]
    elif how == "short":
        lines[row] = " ".join(lines[row].split()[:4])
    elif how == "nan":
        fields = lines[row].split()
        fields[2] = "nan"
        lines[row] = " ".join(fields)
    elif how == "columns":
        lines[0] = lines[0].replace("v(clk)", "v(ck)")
    elif how == "backwards":
        lines[row], lines[row + 1] = lines[row + 1], lines[row]
    if how not in ("empty", "header"):
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", [merit.PATTERN_FILE, merit.REGEN_FILE])
@pytest.mark.parametrize("how", ["empty", "header", "letter", "short", "nan", "columns", "backwards"])
def test_garbled_record_fails(tmp_path, capsys, name, how):
    print(f"{name} garbled ({how})")
    records(tmp_path)
    garble(tmp_path / name, how)
    status, figures, _ = post(tmp_path, capsys)
    assert status != 0
    assert not figures


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert merit.main(["merit.py"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# The deck on the behavioural stand-ins

# The search stops once its bracket is within this fraction of the passing period
BRACKET = 0.01


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("merit")
    results = {}
    for cell in standin.CELLS:
        print(f"simulating the deck on the {cell} stand-in")
        results[cell] = standin.run(cell, folder / cell)
    return results


def kept_period(result) -> float:
    return 1e-9 / result["post"]["fms_ghz"]


def last_bracket(result) -> tuple[float, float]:
    line = next(line for line in result["steps"] if "shortest passing period" in line)
    words = line.replace(",", "").split()
    return float(words[words.index("longest") + 3]), float(words[words.index("shortest") + 3])


def clock_to_q(result) -> float:
    line = next(line for line in result["steps"] if "clock to q" in line)
    return float(line.split("clock to q")[1].split()[0]) * 1e-12


def test_deck_finds_the_stand_in_period(runs):
    # q reaches 90 % of vdd 1 + 1 + 600 + 27 ps after the edge and is read 20 ps before the next
    result = runs["comparator"]
    assert result["returncode"] == 0, "\n".join(result["steps"] + result["errors"])
    assert result["post_returncode"] == 0, result["post_output"]
    assert not result["deck"], "the deck printed figures of its own"
    assert 645e-12 < kept_period(result) < 665e-12


def test_deck_brackets_the_search_with_the_clock_to_q(runs):
    # The toggling decision crosses vdd/2 1 + 1 + 600 + 15 ps after the edge, read on a 20 ps grid
    result = runs["comparator"]
    delay = clock_to_q(result)
    print(f"clock to q {delay * 1e12:.1f} ps")
    assert 617e-12 <= delay < 640e-12
    trials = [float(line.split("period")[1].split()[0]) for line in result["steps"] if "step" in line]
    assert trials[0] == pytest.approx(1.5 * delay, rel=1e-4)
    assert all(delay <= trial <= 2 * delay for trial in trials)


def test_deck_stops_at_a_one_percent_bracket(runs):
    failing, passing = last_bracket(runs["comparator"])
    print(f"last bracket {failing * 1e12:.2f} to {passing * 1e12:.2f} ps")
    assert passing == pytest.approx(kept_period(runs["comparator"]), rel=1e-4)
    assert 0 < passing - failing <= BRACKET * passing
    # One halving more would have been within 1 % already
    assert passing - failing > BRACKET * passing / 2


def test_deck_period_follows_the_clock_to_q(runs):
    print("the slow stand-in is 300 ps and the fast one 500 ps away from the sound one")
    for cell, shift in (("slow", 300e-12), ("fast", -500e-12)):
        difference = kept_period(runs[cell]) - kept_period(runs["comparator"])
        tolerance = BRACKET * (kept_period(runs[cell]) + kept_period(runs["comparator"])) + 2e-12
        assert difference == pytest.approx(shift, abs=tolerance)


def test_deck_measures_the_stand_in_latch(runs):
    figures = runs["comparator"]["post"]
    assert figures["av"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vswing_v"] == pytest.approx(0.7, rel=1e-3)
    assert figures["merit_tau_ps"] == pytest.approx(40, rel=2e-3)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-4)


def test_deck_figure_matches_the_formula(runs):
    figures = runs["comparator"]["post"]
    period = kept_period(runs["comparator"])
    tc_over_tau = (period / 2) / 40e-12
    probability = 0.7 / (2.0 * 0.2) * math.exp(-tc_over_tau)
    print(f"period {period * 1e12:.2f} ps, T_c / tau {tc_over_tau:.4f}, P_m {probability:.4e}")
    assert figures["pm"] == pytest.approx(probability, rel=2e-2)
    assert figures["fc"] == pytest.approx(1 / period / 1.8e-3 * math.log(1 / probability), rel=2e-3)


def test_deck_fails_when_the_shortest_period_passes(runs):
    print("the late stand-in sets q at the falling edge, so its clock-to-Q is half the period")
    result = runs["late"]
    assert result["returncode"] != 0
    assert any("shortest period of the bracket" in line for line in result["steps"])
    assert not result["post"]


def test_deck_fails_when_the_longest_period_fails(runs):
    result = runs["inverts_large"]
    assert result["returncode"] != 0
    assert any("longest period of the bracket" in line for line in result["steps"])
    assert not result["post"]


def test_deck_fails_when_q_does_not_toggle(runs):
    result = runs["stuck"]
    assert result["returncode"] != 0
    assert any("does not toggle" in line for line in result["steps"])
    assert not [line for line in result["steps"] if "step" in line]
    assert not result["post"]


def test_deck_expects_the_overdrive_schedule(runs):
    # A stand-in that inverts every input beyond 50 mV is wrong on exactly the 200 mV decisions
    large = [index for index, (value, _) in enumerate(merit.schedule()) if abs(value) > 0.05]
    first = next(line for line in runs["inverts_large"]["steps"] if "step 1," in line)
    print(first)
    assert [int(word) for word in first.split("wrong:")[1].split()] == large
