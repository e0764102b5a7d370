# Pictures of drawn blocks
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 10.0

png, sources = sys.argv[1], sys.argv[2:]
if not sources:
    raise SystemExit("usage: block_png.py OUT.png BLOCK.gds [BLOCK.gds ...]")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# stack the blocks, top to bottom in the order given
layout = db.Layout()
layout.dbu = 0.001
sheet = layout.create_cell("blocks")
y = 0.0
for source in sources:
    part = db.Layout()
    part.read(source)
    block = part.top_cell()
    box = block.dbbox()
    cell = layout.create_cell(block.name)
    cell.copy_tree(block)
    sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.top)))
    y -= box.height() + GAP
picture = os.path.join("build", "png", os.path.basename(png).replace(".png", ".gds"))
os.makedirs(os.path.dirname(picture), exist_ok=True)
layout.write(picture)

# draw every level of the hierarchy with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(picture, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# hide the marker and implant layers, which cover the devices
hidden = {(14, 0), (7, 21), (26, 0), (51, 0), (52, 0), (63, 0), (28, 0), (111, 0), (40, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

# size the picture to the drawing, 900 pixels wide
box = sheet.dbbox()
height = max(240, min(720, round(900 * box.height() / box.width()) + 40))
print(f"writing {png}, 900 x {height} pixels")
view.save_image(png, 900, height)
