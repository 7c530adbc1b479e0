# generates doc/lna_core_layout.png from build/layout/lna_core.gds
# run from the project root: klayout -zz -r layout/picture.py

import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/lna_core.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/lna_core_layout.png", 1000, 700)
