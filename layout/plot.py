# PNG of a drawn block with the PDK's layer colours, run as
#   klayout -zz -r layout/plot.py -rd gds=build/layout/cs_clkdrv.gds -rd png=doc/cs_clkdrv_layout.png

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# wells and implants hide the devices at this size
hidden = {(64, 20), (64, 16), (93, 44), (94, 20), (95, 20), (235, 4), (81, 4)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    iterator.next()

view.save_image(png, 560, 1100)
