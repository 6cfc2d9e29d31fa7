# Writes doc/ccii_layout.png from build/layout/ccii.gds (make layout-png).
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()

# layer: colour and stipple, drawn bottom first
styles = [
    ((64, 18), "#e8dff0", 0), ((64, 20), "#cfe8cf", 0), ((65, 20), "#2e8b57", 0), ((65, 44), "#7fb3b5", 0),
    ((66, 20), "#d62728", 0), ((66, 13), "#bcbd22", 0), ((67, 20), "#8c564b", 2), ((68, 20), "#1f77b4", 2),
    ((69, 20), "#ff7f0e", 2), ((70, 20), "#17becf", 2), ((89, 44), "#e377c2", 3), ((71, 20), "#9467bd", 3),
]
view.clear_layers()
for (number, datatype), colour, stipple in styles:
    if layout.find_layer(db.LayerInfo(number, datatype)) is None:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
view.save_image(png, width, max(200, int(width * box.height() / box.width())))
