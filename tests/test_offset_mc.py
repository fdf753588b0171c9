"""Offset Monte Carlo record"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "signoff sim signoff/comparator.toml offset --corner tt_1v80_27 --samples 3"


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load(ROOT / "studies" / "offset_mc" / "record.py", "offset_mc_record")


def write_run(folder: Path, vos, seed=1, log_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed} \n.end\n")
    if log_text is None:
        log_text = "offset: step 1, split 0 V\n" + ("" if vos is None else f"vos_mv = {vos}\n")
    (folder / "run.log").write_text(log_text)


def write_runs(runs: Path, corner: str, values, systematic=0.6):
    write_run(runs / corner, systematic)
    for number, value in enumerate(values, start=1):
        write_run(runs / f"{corner}_sample_{number}", value, seed=number)
    return runs


def main(runs, tmp_path, corners="tt_1v80_27", samples=3):
    out = tmp_path / "record.txt"
    status = record.main(["--runs", str(runs), "--corners", corners, "--samples", str(samples),
                          "--command", COMMAND, "--commit", "abc123", "--out", str(out)])
    return status, out


# Statistics

def test_mean_sigma_and_worst(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, -2.0, 4.0])
    status, out = main(runs, tmp_path)
    assert status == 0
    text = out.read_text()
    print(text)
    row = text.splitlines()[-1].split()
    assert row[0] == "tt_1v80_27"
    assert int(row[1]) == 3
    assert float(row[2]) == pytest.approx(1.0)
    assert float(row[3]) == pytest.approx(math.sqrt(((0) ** 2 + 3 ** 2 + 3 ** 2) / 2), abs=1e-3)
    assert float(row[4]) == pytest.approx(4.0)
    assert int(row[5]) == 3
    assert float(row[7]) == pytest.approx(0.6)
    assert f"command: {COMMAND}" in text
    assert "commit: abc123" in text
    assert text.startswith("# Generated")


@pytest.mark.parametrize("values, worst, number", [
    ([5.0, -5.5, 1.0], -5.5, 2),
    ([-5.5, 5.0, 1.0], -5.5, 1),
    ([1.0, 5.5, -5.0], 5.5, 2),
    ([1.0, -5.0, 5.5], 5.5, 3),
])
def test_worst_is_the_largest_magnitude_in_either_order(tmp_path, values, worst, number):
    print(f"samples {values}")
    status, out = main(write_runs(tmp_path / "offset", "tt_1v80_27", values), tmp_path)
    assert status == 0
    row = out.read_text().splitlines()[-1].split()
    assert float(row[4]) == pytest.approx(worst)
    assert int(row[5]) == number


def test_two_corners_give_two_rows(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    write_runs(runs, "ff_1v95_125", [-1.0, -2.0, -3.0], systematic=1.0)
    status, out = main(runs, tmp_path, corners="tt_1v80_27,ff_1v95_125")
    assert status == 0
    rows = out.read_text().splitlines()[-2:]
    assert [row.split()[0] for row in rows] == ["tt_1v80_27", "ff_1v95_125"]
    assert float(rows[1].split()[2]) == pytest.approx(-2.0)


def test_other_corners_are_left_out(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    write_runs(runs, "ss_1v60_125", [50.0, 60.0, 70.0])
    status, out = main(runs, tmp_path)
    assert status == 0
    assert float(out.read_text().splitlines()[-1].split()[4]) == pytest.approx(3.0)


# Incomplete or garbled runs

def incomplete(status, out, capsys):
    assert status != 0
    text = out.read_text()
    print(text)
    assert "INCOMPLETE" in text
    return text, capsys.readouterr().err


def test_sample_without_a_figure_fails(tmp_path, capsys):
    print("sample 2 printed no figure")
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, None, 3.0])
    text, error = incomplete(*main(runs, tmp_path), capsys)
    assert "tt_1v80_27  seed 2: no result" in text
    assert int(text.splitlines()[5].split()[1]) == 2
    assert "incomplete" in error


@pytest.mark.parametrize("message, why", [
    ("offset: q is low at the high end of the bracket", "above the bracket"),
    ("offset: q is high at the low end of the bracket", "below the bracket"),
])
def test_sample_outside_the_bracket_is_named(tmp_path, capsys, message, why):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    write_run(runs / "tt_1v80_27_sample_3", None, seed=3, log_text=message + "\n")
    text, _ = incomplete(*main(runs, tmp_path), capsys)
    assert f"seed 3: {why}" in text
    assert float(text.splitlines()[5].split()[4]) == pytest.approx(2.0)


def test_garbled_figure_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    write_run(runs / "tt_1v80_27_sample_3", None, seed=3, log_text="vos_mv = 3.0.1\n")
    _, error = incomplete(*main(runs, tmp_path), capsys)
    assert "not a number" in error


def test_figure_printed_twice_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    write_run(runs / "tt_1v80_27_sample_1", None, seed=1, log_text="vos_mv = 1.0\nvos_mv = 1.5\n")
    _, error = incomplete(*main(runs, tmp_path), capsys)
    assert "2 times" in error


def test_not_finite_figure_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, float("nan"), 3.0])
    incomplete(*main(runs, tmp_path), capsys)


@pytest.mark.parametrize("samples", [2, 4])
def test_sample_count_must_match(tmp_path, capsys, samples):
    print(f"three sample folders against {samples} asked for")
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    status, out = main(runs, tmp_path, samples=samples)
    assert status != 0
    assert not out.exists()
    assert "sample folders" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    (runs / "tt_1v80_27_sample_2" / "run.log").unlink()
    text, _ = incomplete(*main(runs, tmp_path), capsys)
    assert "seed 2: no result" in text


def test_missing_systematic_run_fails(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    (runs / "tt_1v80_27" / "run.log").unlink()
    status, out = main(runs, tmp_path)
    assert status != 0
    assert not out.exists()


def test_missing_seed_fails(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    (runs / "tt_1v80_27_sample_2" / "run.sp").write_text("* run\n.end\n")
    status, out = main(runs, tmp_path)
    assert status != 0


def test_repeated_seed_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    write_run(runs / "tt_1v80_27_sample_3", 3.0, seed=2)
    status, out = main(runs, tmp_path)
    assert status != 0
    assert "share a seed" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    status, out = main(tmp_path / "nothing", tmp_path)
    assert status != 0
    assert not out.exists()


def test_corner_without_samples_fails(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0, 2.0, 3.0])
    status, out = main(runs, tmp_path, corners="tt_1v80_27,ff_1v95_125")
    assert status != 0
    assert not out.exists()


def test_one_sample_is_not_a_sigma(tmp_path):
    runs = write_runs(tmp_path / "offset", "tt_1v80_27", [1.0])
    status, out = main(runs, tmp_path, samples=1)
    assert status != 0
