# klayout -zz -r block/png.py -rd gds=build/block/comparator.gds -rd png=doc/block.png
import os
import sys

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# KLayout exits 0 on SystemExit with a message, so print it and exit 1
if not os.path.isfile(gds):
    print(f"png: cannot read {gds}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# implant and marker layers hide the devices and wires under them
hidden = {(75, 20), (93, 44), (94, 20), (125, 20), (64, 20), (122, 16), (81, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 1200)
print(f"png: {png} written from {gds}")
