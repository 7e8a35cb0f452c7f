# generates doc/logic_layout.png from the flow's final GDS
# usage: $PYTHON_EXE flow/layout_png.py RUN_FOLDER/results/asap7/txpll_ctrl/base/6_final.gds doc/logic_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# only the drawn metals of the routing stack, because the base layers hide it at this size
shown = ("M2 drawing", "M3 drawing", "M4 drawing", "M5 drawing", "M6 drawing", "M7 drawing")
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.name.endswith(shown)
    view.set_layer_properties(iterator, node)
    iterator.next()

view.save_image(png, 640, 640)
