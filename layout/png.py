"""Draws a GDS as a small PNG with the kit's layer colours (run under klayout -zz)."""

import os

import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(os.environ.get("WIDTH", "800")), int(os.environ.get("HEIGHT", "600")))
