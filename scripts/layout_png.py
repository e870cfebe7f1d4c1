# usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds OUTPUT.png [WIDTH]
# Draws a GDS with KLayout in batch mode, one colour a drawn layer of the SKY130 kit.
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): colour, dither pattern
LAYERS = {
    (64, 20): (0xbbddff, 2),  # nwell
    (65, 20): (0x00aa00, 2),  # diffusion
    (66, 20): (0xff4444, 2),  # poly
    (67, 20): (0x8888ff, 2),  # local interconnect
    (68, 20): (0x0000cc, 2),  # metal 1
    (69, 20): (0xcc00cc, 3),  # metal 2
    (70, 20): (0x00aaaa, 3),  # metal 3
    (89, 44): (0xff8800, 3),  # MIM capacitor
    (71, 20): (0xcc8800, 3),  # metal 4
    (72, 20): (0x444444, 3),  # metal 5
}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(0).layout()
view.clear_layers()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in LAYERS:
        continue
    colour, pattern = LAYERS[(info.layer, info.datatype)]
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
box = layout.top_cell().dbbox()
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
