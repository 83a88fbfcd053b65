import os
import sys

import pya

gds = globals().get("gds") or sys.argv[1]
png = globals().get("png") or sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# wells, implants and cut layers only clutter a picture at this scale
hidden = ("nwell", "pwell", "nsdm", "psdm", "hvtp", "npc", "areaid", "mcon", "licon", "via", "pr", "boundary", "text")
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    name = node.name.lower() if node.name else ""
    if any(word in name for word in hidden):
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

view.save_image(png, 900, 740)
