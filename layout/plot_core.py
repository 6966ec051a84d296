"""Writes doc/layout.png from build/layout/crav_core.gds, or with "crav_buffer" doc/layout_buffer.png, with the klayout and matplotlib modules."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PICTURES = {"crav_core": "layout.png", "crav_buffer": "layout_buffer.png"}
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only (GDS layer, datatype 0): Activ, GatPoly, Cont, pSD, Metal1 to TopMetal1, MIM, vias
SHOWN = {1, 5, 6, 14, 8, 10, 30, 50, 67, 126, 36, 19, 29, 49, 66, 125}

# The core script stacks its rows along y: the mirror's source resistors, the
# mirror, the pair, C1, the varactors, then C2 and C3. MOS rows are told apart
# by that order, so a new MOS row needs a new name here.
MOS_ROWS = ["tail mirror", "pair", "varactors"]
PIXELS_PER_UM = 16


def spans(layout):
    """(name, y_low, y_high) of each group of devices, along the core's length."""
    resistors, capacitors, mos = [], [], {}
    for instance in layout.top_cell().each_inst():
        name = instance.cell.name
        box = instance.dbbox()
        if name.startswith("rppd"):
            resistors.append((box.bottom, box.top))
        elif name.startswith("cap_cmim"):
            capacitors.append((box.bottom, box.top))
        elif name.startswith("sg13_lv_nmos"):
            low, high = mos.get(name, (box.bottom, box.top))
            mos[name] = (min(low, box.bottom), max(high, box.top))
        else:
            raise SystemExit(f"plot_core: no group for cell {name}")

    # one row group for each set of MOS cells whose spans overlap
    rows = []
    for low, high in sorted(mos.values()):
        if rows and low < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], high)
        else:
            rows.append([low, high])

    if len(rows) != len(MOS_ROWS) or len(capacitors) != 3 or not resistors:
        raise SystemExit(f"plot_core: rows not as the core script draws them: {rows}, {capacitors}")
    named = [("source resistors", min(r[0] for r in resistors), max(r[1] for r in resistors))]
    named += [(name, low, high) for name, (low, high) in zip(MOS_ROWS, rows)]
    named += [(name, low, high) for name, (low, high) in zip(["C1", "C2", "C3"], sorted(capacitors))]
    return sorted(named, key=lambda item: item[1])


def render(gds, box):
    """The drawn layers inside box as an RGB array, at PIXELS_PER_UM."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0
        layer.transparent = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    import matplotlib.image as image
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "core.png"
        view.save_image(str(path), width, height)
        return image.imread(path)


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "crav_core"
    if cell not in PICTURES:
        sys.exit(f"plot_core: no picture for {cell}; one of {', '.join(PICTURES)}")
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / PICTURES[cell]
    if not gds.is_file():
        sys.exit(f"plot_core: {gds} is missing; run make {gds.relative_to(ROOT)} first")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox().enlarged(0.5, 0.5)
    groups = spans(layout) if cell == "crav_core" else []
    picture = render(gds, box)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    # drawn with the core's length across the page, VSS end on the left
    turned = np.rot90(picture, k=-1)
    figure, axes = plt.subplots(figsize=(2 + box.height() / 9, 2.9))
    axes.imshow(turned, extent=(box.bottom, box.top, box.right, box.left))
    for name, low, high in groups:
        axes.annotate("", (low, box.left - 0.6), (high, box.left - 0.6),
                      arrowprops=dict(arrowstyle="|-|", linewidth=0.8, shrinkA=0, shrinkB=0),
                      annotation_clip=False)
        axes.text((low + high) / 2, box.left - 1.2, name, ha="center", va="bottom", fontsize=8)
    bar_x = box.top - 11
    axes.plot([bar_x, bar_x + 10], [box.right + 0.8] * 2, color="k", linewidth=2, clip_on=False)
    axes.text(bar_x + 5, box.right + 1.2, "10 um", ha="center", va="top", fontsize=8)
    axes.set_xlim(box.bottom, box.top)
    axes.set_ylim(box.right + 2.8, box.left - 3.2)
    axes.set_axis_off()
    axes.set_title(f"{cell} as drawn, {box.height() - 1:.2f} x {box.width() - 1:.2f} um", fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)

    # a palette keeps the hatched layers small
    from PIL import Image
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)
    size = png.stat().st_size
    if size > 200_000:
        sys.exit(f"plot_core: {png} is {size} bytes, over 200 kB")
    print(f"wrote {png.relative_to(ROOT)} ({size} bytes)")


if __name__ == "__main__":
    main()
