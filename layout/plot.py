# Generates doc/pump_core_layout.png, a small picture of the drawn pump core, with
# the kit's layer colours:
#
#   make build/gds/pump_core.gds
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
#       -rd gds=build/gds/pump_core.gds -rd png=doc/pump_core_layout.png
import os
import pya

GDS = globals().get("gds", "build/gds/pump_core.gds")
PNG = globals().get("png", "doc/pump_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800
# layers shown, bottom to top (the rest would hide the devices under solid fills)
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0),
         (126, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bb = view.cellview(0).cell.dbbox()
height = int(WIDTH * bb.height() / bb.width())
view.resize(WIDTH, height)
view.zoom_box(bb.enlarged(2.0, 2.0))
view.save_image(PNG, WIDTH, height)
print("wrote " + PNG)
