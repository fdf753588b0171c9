"""Offset bisection against a slow ramp"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEWS = (ROOT / "build" / "gds" / "comparator.gds", ROOT / "build" / "netlist" / "comparator.spice")
VDD = 1.8


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load(ROOT / "studies" / "offset_check" / "run.py", "offset_check")


# Switch point

def ramp(start, stop, step):
    count = round(abs(stop - start) / step)
    return np.linspace(start, stop, count + 1)


@pytest.mark.parametrize("threshold", [3.72, -12.21])
def test_switch_point_on_a_rising_ramp(threshold):
    split = ramp(-20, 20, 0.05)
    point = study.switch_point(split, split > threshold, rising=True)
    assert point == pytest.approx(threshold, abs=0.025)


def test_switch_point_on_a_falling_ramp():
    split = ramp(20, -20, 0.05)
    assert study.switch_point(split, split > 3.72, rising=False) == pytest.approx(3.72, abs=0.025)


def test_no_change_fails():
    split = ramp(-2, 2, 0.05)
    with pytest.raises(study.StudyError, match="0 times"):
        study.switch_point(split, split > 5, rising=True)


def test_two_changes_fail():
    split = ramp(-2, 2, 0.05)
    high = split > 0
    high[-1] = False
    with pytest.raises(study.StudyError, match="2 times"):
        study.switch_point(split, high, rising=True)


@pytest.mark.parametrize("rising", [True, False])
def test_inverted_sense_fails(rising):
    split = ramp(-2, 2, 0.05) if rising else ramp(2, -2, 0.05)
    with pytest.raises(study.StudyError, match="turns"):
        study.switch_point(split, split < 0.3, rising=rising)


def test_split_against_the_ramp_direction_fails():
    split = ramp(-2, 2, 0.05)
    with pytest.raises(study.StudyError, match="does not fall"):
        study.switch_point(split, split > 0.3, rising=False)


def test_unequal_lengths_fail():
    split = ramp(-2, 2, 0.05)
    with pytest.raises(study.StudyError):
        study.switch_point(split, (split > 0.3)[:-1], rising=True)


# Agreement

@pytest.mark.parametrize("bisection, ramp_mv, passes", [
    (20.0, 19.01, True),
    (19.01, 20.0, True),
    (20.0, 18.99, False),
    (18.99, 20.0, False),
    (-3.0, -2.01, True),
    (-2.01, -3.0, True),
    (-3.0, -1.99, False),
    (-1.99, -3.0, False),
])
def test_one_millivolt_in_either_order(bisection, ramp_mv, passes):
    print(f"bisection {bisection} mV against ramp {ramp_mv} mV")
    if passes:
        assert study.agree(bisection, ramp_mv) == pytest.approx(bisection - ramp_mv)
    else:
        with pytest.raises(study.StudyError, match="differ"):
            study.agree(bisection, ramp_mv)


@pytest.mark.parametrize("bisection, ramp_mv", [(None, 1.0), (1.0, None), (float("nan"), 1.0), (1.0, float("inf"))])
def test_missing_figure_fails(bisection, ramp_mv):
    with pytest.raises(study.StudyError, match="no figure"):
        study.agree(bisection, ramp_mv)


# Figures printed by a deck

def test_read_figure():
    assert study.read_figure("offset: step 1\nvos_mv = 20.3613\n", "vos_mv") == pytest.approx(20.3613)


@pytest.mark.parametrize("text", ["offset: no switch point\n", "vos_mv = 1\nvos_mv = 2\n", "vos_mv = 2.0.1\n",
                                  "vos_mv = nan\n"])
def test_unreadable_figure_fails(text):
    with pytest.raises(study.StudyError):
        study.read_figure(text, "vos_mv")


# Ramp waveforms

def write_waveform(path: Path, threshold_mv=3.72, start_mv=-2.0, stop_mv=2.0, step_mv=0.05, undecided=None):
    """An ideal comparator on the study's ramp, in its wrdata format."""
    cycles = round(abs(stop_mv - start_mv) / step_mv)
    last_edge = study.FIRST_EDGE + study.PERIOD * (cycles + 1)
    stop = last_edge + study.READ_AFTER
    time = np.arange(0.0, stop + 0.5e-12, 5e-12)
    time[-1] = stop
    edges = study.FIRST_EDGE + study.PERIOD * np.arange(cycles + 2)
    phase = np.mod(time - study.FIRST_EDGE + 10e-12, study.PERIOD)
    clock = VDD * np.clip(np.minimum(phase / 20e-12, (study.PERIOD / 2 + 20e-12 - phase) / 20e-12), 0, 1)
    clock[time < study.FIRST_EDGE - 10e-12] = 0
    split = np.interp(time, [0, edges[1], last_edge], [start_mv, start_mv, stop_mv]) * 1e-3
    q = np.zeros_like(time)
    for index, edge in enumerate(edges):
        level = VDD if np.interp(edge, time, split) * 1e3 > threshold_mv else 0.0
        if undecided == index:
            level = VDD / 2
        q[time >= edge + 100e-12] = level
    columns = [time, clock, q, VDD - q, np.full_like(time, VDD), VDD - 0.1 + split / 2, VDD - 0.1 - split / 2]
    with open(path, "w") as handle:
        handle.write(" ".join(study.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")
    return path


def test_ramp_figure_from_a_waveform(tmp_path):
    write_waveform(tmp_path / "ramp.txt", threshold_mv=0.73)
    point = study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))
    assert point == pytest.approx(0.73, abs=0.025)


def test_falling_ramp_figure_from_a_waveform(tmp_path):
    write_waveform(tmp_path / "ramp.txt", threshold_mv=-0.41, start_mv=2.0, stop_mv=-2.0)
    point = study.ramp_figure(tmp_path, study.Ramp("down", 2.0, -2.0, 0.05, "20p"))
    assert point == pytest.approx(-0.41, abs=0.025)


def test_threshold_outside_the_ramp_fails(tmp_path):
    write_waveform(tmp_path / "ramp.txt", threshold_mv=2.1)
    with pytest.raises(study.StudyError, match="0 times"):
        study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))


def test_undecided_output_fails(tmp_path):
    write_waveform(tmp_path / "ramp.txt", threshold_mv=0.73, undecided=40)
    with pytest.raises(study.StudyError, match="opposite rails"):
        study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))


def test_waveform_cut_short_fails(tmp_path):
    write_waveform(tmp_path / "ramp.txt", threshold_mv=0.73, stop_mv=1.0)
    with pytest.raises(study.StudyError, match="decisions"):
        study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no waveform"):
        study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))


def test_garbled_waveform_fails(tmp_path):
    path = write_waveform(tmp_path / "ramp.txt")
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:20] + "x" + lines[300][21:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(study.StudyError, match="unreadable"):
        study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))


def test_wrong_columns_fail(tmp_path):
    path = write_waveform(tmp_path / "ramp.txt")
    path.write_text(path.read_text().replace("v(qb)", "v(qx)", 1))
    with pytest.raises(study.StudyError, match="columns"):
        study.ramp_figure(tmp_path, study.Ramp("up", -2.0, 2.0, 0.05, "20p"))


def test_ramp_must_be_whole_steps():
    with pytest.raises(study.StudyError, match="whole number"):
        study.Ramp("up", -2.0, 2.01, 0.05, "20p").cycles


# The study on the extracted netlist

def test_bisection_against_ramp_at_tt_seed_2():
    # Fail rather than skip when a tool is missing
    missing = [tool for tool in ("signoff", "ngspice", "make") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")

    # Write the views when they are missing
    if not all(path.exists() for path in VIEWS):
        print("writing the views with make views")
        result = subprocess.run(["make", "views"], cwd=ROOT, capture_output=True, text=True)
        print(result.stdout + result.stderr)
        if result.returncode != 0:
            pytest.fail(f"make views exited {result.returncode}")
    for path in VIEWS:
        if not path.exists():
            pytest.fail(f"{path} is missing after make views")

    print("running studies/offset_check/run.py at tt_1v80_27, seed 2")
    result = subprocess.run([sys.executable, "studies/offset_check/run.py", "--corner", "tt_1v80_27", "--seed", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"the study exited {result.returncode}: {result.stderr.strip()}"
    summary = (ROOT / "build" / "offset_check" / "summary.txt").read_text()
    assert summary.rstrip().splitlines()[-1].startswith("PASS")
