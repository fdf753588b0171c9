"""Planted fault patches against the current tree"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def faults() -> list[tuple[str, str, Path]]:
    found = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found.append((config.stem, fault["name"], ROOT / fault["patch"]))
    return found


FAULTS = faults()


def test_some_faults_are_listed():
    print(f"found {len(FAULTS)} faults in the sign-off configurations")
    assert len(FAULTS) >= 7


@pytest.mark.parametrize("config, name, patch", FAULTS, ids=[f"{config}-{name}" for config, name, _ in FAULTS])
def test_patch_says_it_is_a_test_bug_and_applies_exactly(config, name, patch):
    print(f"checking {patch.relative_to(ROOT)} of {config}:{name}")
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    # Refuse fuzz or offsets, so a patch that drifted from the code is refreshed before it plants
    # its bug in a place it was not written for
    result = subprocess.run(["git", "apply", "--check", "-C3", str(patch)], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stderr)
    assert result.returncode == 0
