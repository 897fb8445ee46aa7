# draws doc/core_layout.png from the built core, with klayout -zz -r layout/plot.py
import os
import pya

view = pya.LayoutView()
view.load_layout("build/core/odel_core.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/core_layout.png", 1000, 620)
