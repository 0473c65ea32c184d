# picture of a drawn cell for the documents: python picture.py CELL.gds OUT.png
import sys

import klayout.db as db
import klayout.lay as lay

colours = {
    (64, 20): 0x9ec89e,  # nwell
    (65, 20): 0x3c9a3c,  # diffusion
    (66, 20): 0xd04040,  # poly
    (67, 20): 0x8080ff,  # local interconnect
    (68, 20): 0x2a2aa0,  # metal1
    (69, 20): 0xc08000,  # metal2
    (70, 20): 0xa000a0,  # metal3
    (71, 20): 0x00a0a0,  # metal4
    (89, 44): 0xff8080,  # mim top plate
    (66, 13): 0xffa0a0,  # poly resistor
}

gds, out = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour in colours.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer >= 68 else 2
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 860)
