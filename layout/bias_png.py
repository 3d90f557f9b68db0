import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kabru_bias.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kabru_bias_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 2000
parts = 2
space = 16

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

# the block is long and low, so its left and right halves are stacked
whole = view.active_cellview().cell.dbbox().enlarged(1, 1)
step = whole.width() / parts
height = round(width * whole.height() / step)
rows = []
for part in range(parts):
    window = db.DBox(whole.left + part * step, whole.bottom, whole.left + (part + 1) * step, whole.top)
    rows.append(view.get_pixels_with_options(width, height, 1, 2, 0, window).to_bytes()[8:])
    if part < parts - 1:
        blank = lay.PixelBuffer(width, space)
        blank.fill(0xffffffff)
        rows.append(blank.to_bytes()[8:])

# a pixel buffer's bytes are its width and height, then its rows of pixels
total = parts * height + (parts - 1) * space
picture = lay.PixelBuffer.from_bytes(struct.pack("<II", width, total) + b"".join(rows))
picture.write_png(png)
print(f"wrote {png}, {picture.width()} x {picture.height()}")
