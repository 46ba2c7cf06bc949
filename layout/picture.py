import os

import pya

GDS = os.environ.get("LAYOUT_GDS", "build/layout/cdac.gds")
PICTURE = os.environ.get("LAYOUT_PNG", "doc/cdac_layout.png")

# LAYERS SHOWN
# Only the layers that show the floorplan are drawn, so that the picture stays small.
SHOWN = [((31, 0), "#c8c8c8", "NWell"), ((5, 0), "#d04040", "GatPoly"), ((8, 0), "#4060d0", "Metal1"),
         ((10, 0), "#40a040", "Metal2"), ((30, 0), "#c08000", "Metal3"), ((50, 0), "#a040c0", "Metal4"),
         ((67, 0), "#60b0b0", "Metal5"), ((36, 0), "#303030", "MIM"), ((126, 0), "#e0a0a0", "TopMetal1")]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PICTURE, 800, 800, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PICTURE}")
