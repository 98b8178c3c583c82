import os

import pya

# The whole stage-1 MDAC as drawn, every level shown.
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(picture, int(width), int(height))
print(f"{picture}: {view.active_cellview().cell.name}, {view.active_cellview().cell.dbbox().width():.0f} by "
      f"{view.active_cellview().cell.dbbox().height():.0f} um")
