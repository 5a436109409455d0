import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
size = int(globals().get("width", 900))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()

# device names and the plate vias only clutter a picture of this size
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if properties.source_layer in (63, 129):
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

cell = view.active_cellview().cell
area = cell.dbbox()
if "window" in globals():
    area = pya.DBox(*(float(value) for value in window.split(",")))
view.zoom_box(area.enlarged(area.width() * 0.01, area.height() * 0.01))
view.save_image(png, size, int(size * area.height() / area.width()))
