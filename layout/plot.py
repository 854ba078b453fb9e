# ============================================================================
# plot.py  PNG views of the drawn cells and core
# ============================================================================
# Run from the project root: klayout -zz -r layout/plot.py

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawn layers shown; implants and labels are left out for legibility
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44",
         "68/20", "68/44", "69/20", "69/44", "70/20", "70/44", "71/20"}

VIEWS = [
    ("build/gds/bitcell.gds", "doc/layout_bitcell.png", 800, 400),
    ("build/gds/array16x16.gds", "doc/layout_array.png", 1000, 480),
    ("build/gds/colhead.gds", "doc/layout_colhead.png", 600, 860),
    ("build/gds/core16x16.gds", "doc/layout_core.png", 1100, 620),
    ("build/gds/sram16x16.gds", "doc/layout_macro.png", 1200, 840),
]


def snapshot(gds, png, width, height):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = f"{node.source_layer}/{node.source_datatype}"
        node.visible = source in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


for gds, png, width, height in VIEWS:
    snapshot(gds, png, width, height)
