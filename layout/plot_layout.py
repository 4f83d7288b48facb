"""Draws a PNG of each drawn cell from its GDS with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIDE_PX = 900


def plot(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    cell = view.cellview(index).cell
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"{gds}: no shapes to draw")
    box = cell.dbbox()

    # longer side at SIDE_PX, so that a tall cell makes no larger a file than a wide one
    scale = SIDE_PX / max(box.width(), box.height())
    width_px = max(200, round(scale * box.width()))
    height_px = max(200, round(scale * box.height()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), width_px, height_px)
    print(f"{png.name}: {box.width():.2f} x {box.height():.2f} um")


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not kit.exists():
        raise SystemExit(f"missing layer properties {kit}")
    build = Path("build/layout")
    figures = Path("doc/figures")
    figures.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:]:
        gds = build / f"{name}.gds"
        if not gds.exists():
            raise SystemExit(f"missing {gds}: run make layout first")
        plot(gds, figures / f"{name}.png", kit)


if __name__ == "__main__":
    main()
