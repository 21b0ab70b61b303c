"""Picture of the drawn core for the documents.

Run from the project root after make layout:
    klayout -zz -r doc/awaiq_branch_layout.py
"""

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout("build/layout/awaiq_branch.gds", 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/awaiq_branch_layout.png", 900, 900)
