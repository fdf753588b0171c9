"""Preamplifier time constant post script"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "preamp"
VDD = 1.8
STEP = 0.5e-9


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


preamp = load(ROOT / "benches" / "preamp.py", "preamp_post")


def record(folder: Path, tau=100e-12, gain=2.5, step_mv=10.0, stop=3.5e-9, spacing=2e-12) -> Path:
    """An ideal preamplifier: outp - outn settles on gain times the input step with one time constant."""
    time = np.arange(0.0, stop + spacing / 2, spacing)
    split_in = np.where(time < STEP, -step_mv / 2, step_mv / 2) * 1e-3
    after = np.clip(time - STEP, 0, None)
    split_out = gain * (-step_mv / 2 + step_mv * (time >= STEP) * (1 - np.exp(-after / tau))) * 1e-3
    common = VDD - 0.1
    columns = [time, common + split_in / 2, common - split_in / 2, 1.3 + split_out / 2, 1.3 - split_out / 2]
    path = folder / preamp.FILE_NAME
    with open(path, "w") as handle:
        handle.write(" ".join(name.ljust(17) for name in preamp.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
    return path


@pytest.mark.parametrize("tau", [40e-12, 100e-12, 160e-12])
def test_known_time_constant_within_one_percent(tmp_path, tau):
    result = preamp.evaluate(preamp.load(record(tmp_path, tau=tau)))
    print(f"made {tau * 1e12:.0f} ps, fitted {result['tau'] * 1e12:.3f} ps, gain {result['gain']:.4f}")
    assert result["tau"] == pytest.approx(tau, rel=0.01)
    assert result["gain"] == pytest.approx(2.5, rel=1e-3)


def test_step_down_gives_the_same_time_constant(tmp_path):
    result = preamp.evaluate(preamp.load(record(tmp_path, step_mv=-10.0)))
    assert result["tau"] == pytest.approx(100e-12, rel=0.01)


def test_output_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(preamp.BenchError, match="does not follow"):
        preamp.evaluate(preamp.load(record(tmp_path, gain=-2.5)))


@pytest.mark.parametrize("tau, settled", [(550e-12, True), (600e-12, False)])
def test_output_must_settle_within_two_per_mille(tmp_path, tau, settled):
    # Over the last 200 ps a 550 ps time constant still moves 0.19 percent of the change, 600 ps 0.27
    moved = np.exp(-2.8e-9 / tau) - np.exp(-3e-9 / tau)
    print(f"{tau * 1e12:.0f} ps moves {moved * 100:.3f} percent over the last 200 ps")
    path = record(tmp_path, tau=tau)
    if settled:
        preamp.evaluate(preamp.load(path))
    else:
        with pytest.raises(preamp.BenchError, match="not settled"):
            preamp.evaluate(preamp.load(path))


def test_input_without_a_step_fails(tmp_path):
    with pytest.raises(preamp.BenchError):
        preamp.evaluate(preamp.load(record(tmp_path, step_mv=0.0)))


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no waveform file"),
    ("garbled.txt", "unreadable line"),
    ("columns.txt", "columns"),
])
def test_bad_file_fails(case, message, capsys):
    assert preamp.main(["preamp.py", str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_figures_are_printed(tmp_path, capsys):
    assert preamp.main(["preamp.py", str(record(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "tau_ps = 100.0" in out
    assert "gain = 2.5000" in out
