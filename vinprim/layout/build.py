"""Write every layout"""

import sys
from pathlib import Path

from vinprim.layout import comparator, output_stage, primitives
from vinprim.primitives.params import ARRAYS, MIRRORS, REGFILE_TILES, RINGS, SINGLE, SIZES, TILES


def report(path: Path, cell) -> None:
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2", flush=True)


def primitive(out: Path, name: str, params) -> None:
    layout, cell = primitives.build(name, params)
    path = out / f"{name}.gds"
    layout.write(str(path))
    report(path, cell)


def main(folder: str, names: list[str] | None = None) -> None:
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)

    # Named cells only, such as the register file's array, which make views leaves out
    if names:
        known = {**SIZES, **MIRRORS, **ARRAYS, **SINGLE, **RINGS, **TILES, **REGFILE_TILES}
        for name in names:
            if name not in known:
                raise SystemExit(f"layout: no primitive named {name!r}")
            primitive(out, name, known[name])
        return

    # Comparator core
    layout, cell = comparator.build()
    path = out / "comparator.gds"
    layout.write(str(path))
    report(path, cell)

    # Output stage on its own, with its connection points labelled for sign-off
    layout, cell, ports = output_stage.build()
    output_stage.label_ports(layout, cell, ports)
    path = out / "output_stage.gds"
    layout.write(str(path))
    report(path, cell)
    for port in ports.values():
        print(f"  {port.net:5s} {port.layer} at ({port.x:.3f}, {port.y:.3f})", flush=True)

    # Primitives, each in its signed-off form
    for name, params in {**SIZES, **MIRRORS, **ARRAYS, **SINGLE, **RINGS, **TILES}.items():
        primitive(out, name, params)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
