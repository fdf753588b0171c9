"""Coherent-sampling post script"""

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coherent"
VDD = 1.8
PERIOD = 2e-9
FIRST_EDGE = 0.2e-9
EDGES = 66
STOP = 132.19e-9
FREQUENCY = 31 / 64 / PERIOD
AMPLITUDE = 0.12
REFERENCE = 0.05


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


coherent = load(ROOT / "benches" / "coherent.py", "coherent_post")
standin = load(CASES / "run.py", "coherent_standin")


# Synthetic runs in the deck's file formats

def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def edge_times():
    return FIRST_EDGE + PERIOD * np.arange(EDGES)


def sine(time, aperture, phase_deg):
    """The split of the record, with the given phase at the first sampling instant."""
    origin = edge_times()[coherent.WARMUP] + aperture
    return AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * (time - origin) + math.radians(phase_deg)) - REFERENCE


def write_setup(path: Path, offset_mv, aperture_ps, phase_deg):
    path.write_text(
        f"vos_mv = {offset_mv}\naperture_ps = {aperture_ps}\nphase_deg = {phase_deg}\n"
        f"amplitude_mv = {AMPLITUDE * 1e3}\nreference_mv = {REFERENCE * 1e3}\n"
    )


def write_run(
    folder: Path,
    offset_mv=1.0,
    aperture_ps=-60.0,
    phase_deg=0.0,
    flips=(),
    levels=None,
    delay=600e-12,
    delays=None,
    width=20e-12,
    step=10e-12,
    stop=STOP,
    bumps=None,
    sample_shift=0.0,
    swap_outputs=False,
    edges=EDGES,
):
    """Write an ideal comparator's record; flips, levels, delays and bumps are keyed by decision, 0 to 63."""
    folder.mkdir(parents=True, exist_ok=True)
    offset = offset_mv * 1e-3
    aperture = aperture_ps * 1e-12
    time = np.arange(0.0, stop + step / 2, step)
    all_edges = edge_times()[:edges]

    # Clock
    clock = np.zeros_like(time)
    for edge in all_edges:
        clock += ramp(time, edge, 20e-12) - ramp(time, edge + PERIOD / 2, 20e-12)
    clock *= VDD

    # Input, with a flat bump around chosen sampling instants
    split = sine(time, aperture, phase_deg)
    for index, size in (bumps or {}).items():
        instant = all_edges[coherent.WARMUP + index] + aperture
        split = split + size * (np.abs(time - instant) < 100e-12)

    # Decisions of an ideal comparator, warm-up included
    instants = all_edges + aperture + sample_shift
    high = list(np.interp(instants, time, split) > offset)
    for index in flips:
        high[coherent.WARMUP + index] = not high[coherent.WARMUP + index]
    q_levels = [VDD if value else 0.0 for value in high]
    for index, level in (levels or {}).items():
        q_levels[coherent.WARMUP + index] = level
    qb_levels = [VDD - level for level in q_levels]

    def output(levels_all):
        wave = np.full_like(time, levels_all[0])
        for number in range(1, len(all_edges)):
            lag = (delays or {}).get(number - coherent.WARMUP, delay)
            wave += (levels_all[number] - levels_all[number - 1]) * ramp(time, all_edges[number] + lag, width)
        return wave

    q = output(q_levels)
    qb = output(qb_levels)
    if swap_outputs:
        q, qb = qb, q

    columns = [time, clock, q, qb, np.full_like(time, VDD), VDD - 0.1 + split / 2, VDD - 0.1 - split / 2]
    with open(folder / coherent.WAVE_FILE, "w") as handle:
        handle.write(" ".join(name.ljust(17) for name in coherent.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
    write_setup(folder / coherent.SETUP_FILE, offset_mv, aperture_ps, phase_deg)
    return folder


def post(folder, capsys):
    status = coherent.main(["coherent.py", str(folder)])
    captured = capsys.readouterr()
    return status, standin.figures(captured.out), captured.out + captured.err


def refused(status, figures):
    assert status != 0
    assert "count_error" not in figures
    assert "ones" not in figures


def decision_of(phase_index):
    """The decision that takes the phase phase_index x 5.625 degrees on bin 31."""
    return (phase_index * 31) % 64


# The ideal count by hand

def hand_count(amplitude, reference, offset, phase_deg):
    """Count the k in 0..63 with A sin(phase + k 5.625 deg) > reference + offset."""
    count = 0
    for k in range(64):
        if amplitude * math.sin(math.radians(phase_deg + k * 5.625)) > reference + offset:
            count += 1
    return count


def test_bin_31_visits_every_phase_step_once():
    steps = sorted((31 * k) % 64 for k in range(64))
    assert steps == list(range(64))


def test_ideal_count_matches_the_hand_count():
    # A sin(theta) > 48 mV for theta between asin(0.4) = 23.58 and 156.42 degrees. With the
    # phase at 2.75 degrees the samples sit at 2.75 + 5.625 m, so m = 4 (25.25) to 27 (154.625) count.
    print("120 mV on bin 31 against 50 mV, offset -2 mV, phase 2.75 degrees")
    assert hand_count(0.12, 0.05, -2e-3, 2.75) == 24

    time = np.arange(0.0, STOP, 5e-12)
    aperture = -60e-12
    difference = sine(time, aperture, 2.75)
    instants = edge_times()[coherent.WARMUP :] + aperture
    count = coherent.ideal_ones(time, difference, instants, -2e-3)
    print(f"ideal_ones = {count}")
    assert count == 24


def test_falling_edge_changes_the_ideal_count():
    # Half a period later the phases move by 87.1875 degrees, 15.5 steps, so the samples
    # sit at 5.5625 + 5.625 m and m = 4 (28.06) to 26 (151.81) count.
    time = np.arange(0.0, STOP + PERIOD, 5e-12)
    aperture = -60e-12
    difference = sine(time, aperture, 2.75)
    instants = edge_times()[coherent.WARMUP :] + aperture
    rising = coherent.ideal_ones(time, difference, instants, -2e-3)
    falling = coherent.ideal_ones(time, difference, instants + PERIOD / 2, -2e-3)
    print(f"rising edge {rising}, falling edge {falling}")
    assert (rising, falling) == (24, 23)
    assert hand_count(0.12, 0.05, -2e-3, 2.75 + 87.1875) == 23


def test_offset_sign_changes_the_ideal_count():
    # At +2 mV the threshold is 52 mV, asin(0.4333) = 25.68 degrees, so m = 5 (30.875) to 26 (149.0) count
    time = np.arange(0.0, STOP, 5e-12)
    aperture = -60e-12
    difference = sine(time, aperture, 2.75)
    instants = edge_times()[coherent.WARMUP :] + aperture
    negative = coherent.ideal_ones(time, difference, instants, -2e-3)
    positive = coherent.ideal_ones(time, difference, instants, 2e-3)
    print(f"offset -2 mV {negative}, +2 mV {positive}")
    assert (negative, positive) == (24, 22)
    assert hand_count(0.12, 0.05, 2e-3, 2.75) == 22


# Counts

def test_ideal_record_has_no_count_error(tmp_path, capsys):
    print("an ideal comparator with +1 mV offset sampling 60 ps before each edge")
    status, figures, _ = post(write_run(tmp_path), capsys)
    assert status == 0
    expected = hand_count(AMPLITUDE, REFERENCE, 1e-3, 0.0)
    assert figures["ones"] == expected
    assert figures["ideal_ones"] == expected
    assert figures["count_error"] == 0
    assert figures["wrong_decisions"] == 0


@pytest.mark.parametrize(
    "flips, count_error",
    [
        ((decision_of(16),), 1),
        ((decision_of(16), decision_of(20)), 2),
        ((decision_of(48),), 1),
        ((decision_of(48), decision_of(40)), 2),
    ],
)
def test_count_error_at_and_past_one(tmp_path, capsys, flips, count_error):
    print(f"decisions {list(flips)} flipped")
    status, figures, _ = post(write_run(tmp_path, flips=flips), capsys)
    assert status == 0
    assert figures["count_error"] == count_error
    assert figures["wrong_decisions"] == len(flips)


def test_opposite_flips_cancel_in_the_count(tmp_path, capsys):
    print("one 1 read as 0 and one 0 read as 1")
    status, figures, _ = post(write_run(tmp_path, flips=(decision_of(16), decision_of(48))), capsys)
    assert status == 0
    assert figures["count_error"] == 0
    assert figures["wrong_decisions"] == 2


def test_inverted_sense_counts_the_complement(tmp_path, capsys):
    print("q and qb exchanged")
    status, figures, _ = post(write_run(tmp_path, swap_outputs=True), capsys)
    assert status == 0
    ideal = hand_count(AMPLITUDE, REFERENCE, 1e-3, 0.0)
    assert figures["ones"] == 64 - ideal
    assert figures["count_error"] == abs(64 - 2 * ideal)
    assert figures["wrong_decisions"] == 64


def test_comparator_sampling_at_the_falling_edge_is_caught(tmp_path, capsys):
    print("the outputs follow the input half a period after the sampling instant")
    status, figures, _ = post(write_run(tmp_path, offset_mv=-2.0, phase_deg=2.75, sample_shift=PERIOD / 2), capsys)
    assert status == 0
    assert figures["ideal_ones"] == 24
    assert figures["ones"] == 23
    assert figures["count_error"] == 1


@pytest.mark.xfail(
    strict=True,
    reason="a shift of the sampling instant moves the count of a 64-point grid in a fixed arc by at most one, "
    "so a comparator that samples at the falling edge stays within the row's limit of 1; only wrong_decisions, "
    "which gates nothing, shows it",
)
def test_falling_edge_comparator_misses_the_count_row(tmp_path, capsys):
    print("offset +0.6 mV and phase 0, as on the extracted netlist at tt_1v80_27")
    status, figures, _ = post(write_run(tmp_path, offset_mv=0.6, phase_deg=0.0, sample_shift=PERIOD / 2), capsys)
    assert status == 0
    print(f"count_error {figures['count_error']:g}, wrong_decisions {figures['wrong_decisions']:g}")
    assert figures["wrong_decisions"] > 20
    assert figures["count_error"] > 1


# Margin

# Phase steps 5 and 27 are decisions 27 and 5. At phase 0 both sample 120 sin(28.125 deg) - 50
# = 6.5685 mV, the nearest to a threshold between 0 and 6.5 mV.
NEAR_SAMPLE_MV = AMPLITUDE * 1e3 * math.sin(math.radians(28.125)) - REFERENCE * 1e3


@pytest.mark.parametrize("margin_mv, passes", [(2.02, True), (1.98, False)])
def test_two_millivolt_margin_just_met_and_missed(tmp_path, capsys, margin_mv, passes):
    offset_mv = NEAR_SAMPLE_MV - margin_mv
    print(f"offset {offset_mv:.4f} mV leaves decisions 5 and 27 {margin_mv} mV from it")
    status, figures, output = post(write_run(tmp_path, offset_mv=offset_mv), capsys)
    if passes:
        assert status == 0
        assert figures["least_margin_mv"] == pytest.approx(margin_mv, abs=2e-3)
        assert figures["count_error"] == 0
    else:
        refused(status, figures)
        assert "under 2 mV" in output


@pytest.mark.parametrize("first, second", [(-0.3e-3, -0.1e-3), (-0.1e-3, -0.3e-3)])
def test_least_margin_is_the_smaller_in_either_order(tmp_path, capsys, first, second):
    offset_mv = NEAR_SAMPLE_MV - 2.4
    print(f"decisions 5 and 27 moved {first * 1e3:+.1f} and {second * 1e3:+.1f} mV towards the threshold")
    path = write_run(tmp_path, offset_mv=offset_mv, bumps={5: first, 27: second})
    status, figures, output = post(path, capsys)
    assert status == 0
    assert figures["least_margin_mv"] == pytest.approx(2.1, abs=2e-3)
    nearest = 5 if first < second else 27
    assert f"decision {nearest} lies nearest" in output


@pytest.mark.parametrize("first, second", [(-0.45e-3, -0.1e-3), (-0.1e-3, -0.45e-3)])
def test_least_margin_under_the_bound_fails_in_either_order(tmp_path, capsys, first, second):
    offset_mv = NEAR_SAMPLE_MV - 2.4
    path = write_run(tmp_path, offset_mv=offset_mv, bumps={5: first, 27: second})
    status, figures, output = post(path, capsys)
    refused(status, figures)
    nearest = 5 if first < second else 27
    assert f"decision {nearest}: sample" in output


# Reading q

@pytest.mark.parametrize("margin, counted", [(-2e-12, True), (2e-12, False)])
def test_toggle_just_before_and_after_the_reading(tmp_path, capsys, margin, counted):
    due = PERIOD - coherent.SETTLE
    index = decision_of(16)
    print(f"decision {index} settles {margin * 1e12:+.0f} ps from the reading")
    path = write_run(tmp_path, delays={index: due + margin}, width=2e-12, step=1e-12)
    status, figures, _ = post(path, capsys)
    assert status == 0
    assert figures["count_error"] == (0 if counted else 1)


def test_slow_corner_clock_to_q_is_read_after_it_settles(tmp_path, capsys):
    print("every decision settles 1.15 ns after its edge")
    status, figures, _ = post(write_run(tmp_path, delay=1.15e-9), capsys)
    assert status == 0
    assert figures["count_error"] == 0
    assert figures["wrong_decisions"] == 0


@pytest.mark.parametrize("level", [VDD / 2, 0.9 * VDD - 1e-3])
def test_output_off_the_rails_fails(tmp_path, capsys, level):
    index = decision_of(16)
    print(f"q of decision {index} held at {level:.3f} V")
    status, figures, output = post(write_run(tmp_path, levels={index: level}), capsys)
    refused(status, figures)
    assert "not on opposite rails" in output


# Stimulus and timing

def test_input_that_does_not_match_the_setup_fails(tmp_path, capsys):
    folder = write_run(tmp_path, phase_deg=1.0)
    write_setup(folder / coherent.SETUP_FILE, 1.0, -60.0, 0.0)
    status, figures, output = post(folder, capsys)
    refused(status, figures)
    assert "expected" in output


def test_wrong_aperture_in_the_setup_fails(tmp_path, capsys):
    folder = write_run(tmp_path, aperture_ps=-60.0)
    write_setup(folder / coherent.SETUP_FILE, 1.0, 40.0, 0.0)
    status, figures, _ = post(folder, capsys)
    refused(status, figures)


def test_missing_clock_edge_fails(tmp_path, capsys):
    status, figures, output = post(write_run(tmp_path, edges=EDGES - 1), capsys)
    refused(status, figures)
    assert "65 rising clock edges" in output


def test_record_cut_before_the_last_reading_fails(tmp_path, capsys):
    status, figures, output = post(write_run(tmp_path, stop=131.0e-9), capsys)
    refused(status, figures)
    assert "does not cover" in output


# Missing and garbled files

def test_missing_waveform_file_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / coherent.WAVE_FILE).unlink()
    status, figures, output = post(folder, capsys)
    refused(status, figures)
    assert "no waveform file" in output


def test_missing_setup_file_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / coherent.SETUP_FILE).unlink()
    status, figures, output = post(folder, capsys)
    refused(status, figures)
    assert "no setup file" in output


@pytest.mark.parametrize(
    "case, message",
    [
        ("waves_empty.txt", "empty waveform file"),
        ("waves_header_only.txt", "data rows"),
        ("waves_columns.txt", "columns"),
        ("waves_garbled.txt", "unreadable line"),
        ("waves_short_row.txt", "unreadable line"),
        ("waves_nan.txt", "not finite"),
    ],
)
def test_garbled_waveform_file_fails(tmp_path, capsys, case, message):
    folder = write_run(tmp_path)
    shutil.copy(CASES / case, folder / coherent.WAVE_FILE)
    status, figures, output = post(folder, capsys)
    refused(status, figures)
    assert message in output


@pytest.mark.parametrize(
    "case, message",
    [
        ("setup_no_aperture.txt", "no aperture_ps"),
        ("setup_garbled.txt", "not a number"),
        ("setup_twice.txt", "given twice"),
        ("setup_unknown.txt", "unknown entry"),
        ("setup_unreadable.txt", "unreadable line"),
    ],
)
def test_garbled_setup_file_fails(tmp_path, capsys, case, message):
    folder = write_run(tmp_path)
    shutil.copy(CASES / case, folder / coherent.SETUP_FILE)
    status, figures, output = post(folder, capsys)
    refused(status, figures)
    assert message in output


def test_no_folder_and_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert coherent.main(["coherent.py"]) != 0
