"""Width, height and area of the drawn column strip and of each of its leaf cells, from the GDS."""

import sys
from pathlib import Path

import klayout.db as db

LAYOUT = Path("build/layout")
STRIP = "legramp_strip"
LEAVES = ["legramp_testmux", "legramp_phases", "legramp_sample", "legramp_stage1", "legramp_gain"]


def cell_box(path, name):
    """Bounding box of the named top cell of a GDS file, in um."""
    if not path.is_file():
        raise SystemExit(f"strip_size: no layout {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"strip_size: {path} has no cell {name}")
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"strip_size: cell {name} in {path} is empty")
    return box


def main():
    strip = cell_box(LAYOUT / f"{STRIP}.gds", STRIP)
    print(f"strip_width_um = {strip.width():.3f}")
    print(f"strip_height_um = {strip.height():.3f}")
    print(f"strip_area_um2 = {strip.width() * strip.height():.1f}")

    for leaf in LEAVES:
        box = cell_box(LAYOUT / f"{leaf}.gds", leaf)
        short = leaf.removeprefix("legramp_")
        print(f"{short}_width_um = {box.width():.3f}")
        print(f"{short}_height_um = {box.height():.3f}")


if __name__ == "__main__":
    sys.exit(main())
