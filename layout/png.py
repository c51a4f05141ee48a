import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 560

# drawing layers of the kit, lowest first
layers = [
    (64, 20, "#b0b0ff", 1), (65, 20, "#30c030", 0), (66, 20, "#e03030", 0), (67, 20, "#a060e0", 0),
    (68, 20, "#4080ff", 0), (69, 20, "#ff60ff", 0), (70, 20, "#40d0d0", 0), (89, 44, "#ffb000", 0),
    (71, 20, "#d0d040", 0), (72, 20, "#a0a0a0", 0),
]

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for layer, datatype, color, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1 if pattern == 0 else 5
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
