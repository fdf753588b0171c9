"""Kickback hand calculation, end to end"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEWS = (ROOT / "build" / "gds" / "comparator.gds", ROOT / "build" / "netlist" / "comparator.spice")


def test_kickback_hand_calculation_at_ff_1v95_n40():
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

    # Run the study, which extracts the layout first
    print("running studies/kickback_check/run.py at ff_1v95_n40")
    summary = ROOT / "build" / "kickback_check" / "summary.txt"
    summary.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "studies/kickback_check/run.py", "--corner", "ff_1v95_n40"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"the study exited {result.returncode}: {result.stderr.strip()}"
    assert summary.exists(), f"{summary} is missing"
    lines = summary.read_text().rstrip().splitlines()
    assert lines[-1].startswith("PASS"), lines[-1]
