"""Specification corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path


class CornerError(ValueError):
    """The configuration gives no usable corners."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def load_corners(config: Path, root: Path) -> dict[str, Corner]:
    """The corners of a signoff configuration and the files it includes, by name."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    includes = settings.get("include", [])
    tables = [settings]
    for name in [includes] if isinstance(includes, str) else includes:
        with open(root / name, "rb") as handle:
            tables.append(tomllib.load(handle))
    found = {}
    for table in tables:
        for row in table.get("corner", []):
            found[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                        row.get("res", "nom"), row.get("cap", "nom"))
    if not found:
        raise CornerError(f"{config}: no corners")
    return found
