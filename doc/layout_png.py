"""Layout pictures

The PNG that this script writes, doc/CELL_layout.png, is generated from
build/gds/CELL.gds by KLayout through this script. Do not edit it by hand.
"""

import os
import sys

import klayout.lay as lay

MAX_BYTES = 300_000
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers shown, by GDS layer and datatype: wells, diffusion, poly, poly resistor bodies, contacts,
# Metal1, Via1, Metal2, labels, and the MIM in outline
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (8, 25), (10, 25)}
OUTLINED = {(36, 0)}
HOLLOW = 1


def render(cell, width):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "gds", f"{cell}.gds")
    png = os.path.join(root, "doc", f"{cell}_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # Hide the marker and implant layers so the devices and wires stay readable
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None:
            continue
        if (info.layer, info.datatype) in OUTLINED:
            node.dither_pattern = HOLLOW
        elif (info.layer, info.datatype) not in SHOWN:
            node.visible = False

    box = layout.top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))

    # Shrink the picture until it fits the size budget
    while True:
        view.resize(width, height)
        view.zoom_fit()
        view.save_image(png, width, height)
        size = os.path.getsize(png)
        if size <= MAX_BYTES or width <= 400:
            break
        width = int(width * 0.8)
        height = int(height * 0.8)
    print(f"layout_png: wrote {png} ({width} x {height} pixels, {size} bytes)")
    if size > MAX_BYTES:
        sys.exit(f"error: {png} is over {MAX_BYTES} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py CELL")
    render(sys.argv[1], 1200)
