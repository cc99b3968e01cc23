# Latch layout picture
# Generated file: doc/plots/segcal_latch_layout.png is written by `make layout-png` from
# build/layout/segcal_latch.gds, with the kit's layer colours.

import os
import pya

gds = globals().get("gds", "build/layout/segcal_latch.gds")
png = globals().get("png", "doc/plots/segcal_latch_layout.png")
tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Load the layout with the kit's layer properties
print(f"rendering {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Hide the marker and text layers that only clutter the picture
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source_datatype in (25, 2, 4) or props.source_layer in (63, 189, 235):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.save_image(png, 900, 780)
print(f"wrote {png}")
