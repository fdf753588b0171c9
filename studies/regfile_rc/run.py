#!/usr/bin/env python3
"""Register file pattern on the RC-extracted block"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CONFIG = ROOT / "signoff" / "regfile.toml"
FIGURES = ("errors", "min_split_mv", "min_early_split_mv")
MINUTES = 240


class StudyError(RuntimeError):
    pass


def rc_config(text: str) -> str:
    """The register file's configuration with RC extraction and room for a long run."""
    changed, count = re.subn(r'^parasitics = "c"$', 'parasitics = "rc"', text, count=1, flags=re.M)
    if count != 1:
        raise StudyError("the configuration sets no C-only parasitics to replace")
    changed, count = re.subn(r'^(deck = "benches/pattern\.sp")$', rf"\1\nminutes = {MINUTES}", changed, count=1,
                             flags=re.M)
    if count != 1:
        raise StudyError("the configuration has no pattern bench")
    return changed


def figures(output: str, corner: str) -> dict[str, float]:
    """The pattern figures that signoff sim printed for one corner."""
    line = next((line for line in output.splitlines() if line.startswith(f"pattern {corner}:")), None)
    if line is None:
        raise StudyError(f"no pattern line for {corner} in the output")
    found = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", line))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StudyError(f"{corner}: {', '.join(missing)} not printed in {line!r}")
    return {name: float(found[name]) for name in FIGURES}


def simulate(config: Path, corner: str) -> tuple[dict[str, float], float]:
    print(f"regfile rc: signoff sim {config.relative_to(ROOT)} pattern at {corner}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "pattern", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise StudyError(f"signoff sim exited {result.returncode}: {result.stdout[-600:]}{result.stderr[-600:]}")
    return figures(result.stdout, corner), elapsed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run the pattern on the C- and RC-extracted register file.")
    parser.add_argument("--corner", default="ss_1v60_125")
    args = parser.parse_args(argv)
    try:
        config = ROOT / "build" / "regfile_rc" / "regfile_rc.toml"
        config.parent.mkdir(parents=True, exist_ok=True)
        config.write_text(rc_config(CONFIG.read_text()))
        runs = {"C": simulate(CONFIG, args.corner), "RC": simulate(config, args.corner)}
    except StudyError as error:
        print(f"regfile rc: FAIL {error}", file=sys.stderr)
        return 1

    # Print both runs side by side
    print(f"regfile rc: {args.corner}, extraction, " + ", ".join(FIGURES) + ", run time")
    for name, (found, elapsed) in runs.items():
        print(f"regfile rc: {name:2s} " + " ".join(f"{found[figure]:10.3f}" for figure in FIGURES)
              + f" {elapsed:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
