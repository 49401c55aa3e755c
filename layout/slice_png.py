import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(sys.argv[3])
view.max_hier()

# Implants and markers hide the devices, so only wiring, diffusion and poly are shown.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 13)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

box = view.cellview(0).layout().top_cell().dbbox()
width = 900
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
