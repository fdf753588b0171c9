"""Write every layout"""

import sys
from pathlib import Path

from vinprim.layout import (comparator, output_stage, periphery_column, periphery_logic, primitives, regfile,
                            regfile_column)
from vinprim.periphery import column, column_block, logic
from vinprim.primitives.params import ARRAYS, MIRRORS, REGFILE_TILES, RINGS, SINGLE, SIZES, TILES
from vinprim.regfile import block

# Register file periphery, each cell with the module that draws it
PERIPHERY = {**{name: (periphery_logic, params) for name, params in logic.CELLS.items()},
             **{name: (periphery_column, params) for name, params in column.CELLS.items()},
             **{name: (regfile_column, params) for name, params in column_block.CELLS.items()},
             **{name: (regfile, params) for name, params in block.CELLS.items()}}


def report(path: Path, cell) -> None:
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.2f} um2", flush=True)


def primitive(out: Path, name: str, params) -> None:
    layout, cell = primitives.build(name, params)
    path = out / f"{name}.gds"
    layout.write(str(path))
    report(path, cell)


def periphery(out: Path, name: str) -> None:
    module, params = PERIPHERY[name]
    layout, cell = module.build(name, params)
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
            if name in PERIPHERY:
                periphery(out, name)
            elif name in known:
                primitive(out, name, known[name])
            else:
                raise SystemExit(f"layout: no cell named {name!r}")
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

    # Register file periphery
    for name in PERIPHERY:
        periphery(out, name)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
