# generates doc/CELL_layout.png from build/layout/CELL.gds for each drawn block
# run from the project root: klayout -zz -r layout/picture.py

import os

import pya

SIZES = {"lna_core": (1000, 700), "lna_bias": (1000, 500)}

for cell, (width, height) in SIZES.items():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(f"doc/{cell}_layout.png", width, height)
