import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout("build/layout/core.gds", True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.save_image("doc/core_layout.png", 800, round(800 * box.height() / box.width()))
