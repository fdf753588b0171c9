"""CI script steps"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def step_function() -> str:
    text = (ROOT / ".ci" / "run").read_text()
    match = re.search(r"^step\(\) \{.*?^\}", text, re.M | re.S)
    assert match, "no step function in .ci/run"
    return match.group(0)


@pytest.mark.parametrize("command, expected", [("true", 0), ("false", 1), ("return 3", 3)])
def test_step_returns_its_command_status_under_or(command, expected):
    # A step tested with || must hand its command's status to the caller, or a failed sign-off
    # would leave CI green
    script = f"set -euo pipefail\n{step_function()}\nrun() {{ {command}; }}\nstatus=0\nstep run run || status=$?\necho status=$status\n"
    result = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    print(result.stdout)
    assert f"status={expected}" in result.stdout


def test_failed_step_stops_the_script():
    script = f"set -euo pipefail\n{step_function()}\nstep fails false\necho reached\n"
    result = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    assert result.returncode != 0
    assert "reached" not in result.stdout
