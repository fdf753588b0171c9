"""Write every layout"""

import sys
from pathlib import Path

from vinprim.layout import comparator


def main(folder: str) -> None:
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)

    # Comparator core
    layout, cell = comparator.build()
    path = out / "comparator.gds"
    layout.write(str(path))
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
