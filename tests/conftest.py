"""Shared test fixtures"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture(scope="session")
def schematics(tmp_path_factory):
    """The folder of every schematic netlist, written once a session by the Hdl21 generators."""
    if not HDL_PYTHON.exists():
        pytest.fail(f"{HDL_PYTHON} is missing; run make setup")
    folder = tmp_path_factory.mktemp("netlist")
    print("writing the schematic netlists with Hdl21")
    subprocess.run([str(HDL_PYTHON), "-m", "vinprim.netlist.build", str(folder)], check=True, cwd=ROOT,
                   capture_output=True)
    return folder
