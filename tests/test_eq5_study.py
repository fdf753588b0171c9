"""Equation (5) study, end to end"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEWS = (ROOT / "build" / "gds" / "comparator.gds", ROOT / "build" / "netlist" / "comparator.spice")


def test_eq5_study_at_ss_1v60_125():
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

    print("running studies/eq5/run.py at ss_1v60_125")
    result = subprocess.run([sys.executable, "studies/eq5/run.py", "--corner", "ss_1v60_125"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"the study exited {result.returncode}: {result.stderr.strip()}"
    summary = (ROOT / "build" / "eq5" / "summary.txt").read_text()
    assert summary.rstrip().splitlines()[-1].startswith("PASS")
