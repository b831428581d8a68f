import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# met3, met4 and capm are drawn as outlines, as filled they would hide every device
shown = {
    (64, 20): "#a0a0ff", (65, 20): "#30c030", (66, 20): "#e04040", (67, 20): "#c080ff",
    (68, 20): "#4060ff", (69, 20): "#e0a000", (70, 20): "#00a0a0", (71, 20): "#d060d0",
    (89, 44): "#606060",
}
hollow = {(70, 20), (71, 20), (89, 44)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), color in shown.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1 if (layer, datatype) in hollow else 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 1000, 420)
print(f"{png}: {os.path.getsize(png)} bytes")
