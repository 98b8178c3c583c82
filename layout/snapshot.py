import os

import pya

# The drawn leaves of mdac1 in one picture at a common scale, rows separated by ";" from the top down.
folder = gds_folder
rows = [row.split(",") for row in cells.split(";")]
gap = 10.0

combined = pya.Layout()
top = combined.create_cell("mdac1_leaves")
y = 0.0
for row in rows:
    x = 0.0
    row_height = 0.0
    for leaf in row:
        source = pya.Layout()
        source.read(os.path.join(folder, f"{leaf}.gds"))
        cell = combined.create_cell(leaf)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.top)))
        x += box.width() + gap
        row_height = max(row_height, box.height())
    y -= row_height + gap

path = os.path.join(folder, "mdac1_leaves.gds")
combined.write(path)
view = pya.LayoutView()
view.load_layout(path, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(picture, int(width), int(height))
print(f"{picture}: {sum(len(row) for row in rows)} leaves")
