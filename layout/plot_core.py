"""Writes doc/layout.png from build/layout/crav_core.gds, or with "crav_buffer" doc/layout_buffer.png (run with $PYTHON_EXE, which has klayout)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PICTURES = {"crav_core": "layout.png", "crav_buffer": "layout_buffer.png"}
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only (GDS layer, datatype 0): Activ, GatPoly, Cont, pSD, Metal1 to TopMetal1, MIM, vias
SHOWN = {1, 5, 6, 14, 8, 10, 30, 50, 67, 126, 36, 19, 29, 49, 66, 125}


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "crav_core"
    if cell not in PICTURES:
        sys.exit(f"plot_core: no picture for {cell}; one of {', '.join(PICTURES)}")
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / PICTURES[cell]
    if not gds.is_file():
        sys.exit(f"plot_core: {gds} is missing; run make {gds.relative_to(ROOT)} first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    for layer in view.each_layer():
        shown = layer.source_layer in SHOWN and layer.source_datatype == 0
        layer.visible = shown
        layer.transparent = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = 2400
    width = int(height * box.width() / box.height())
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    if size > 200_000:
        sys.exit(f"plot_core: {png} is {size} bytes, over 200 kB")
    print(f"wrote {png.relative_to(ROOT)} ({width} x {height}, {size} bytes)")


if __name__ == "__main__":
    main()
