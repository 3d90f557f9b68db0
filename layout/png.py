"""Picture of a block's layout from its GDS, in the kit's layer colours.

    $PYTHON_EXE layout/png.py GDS PNG [PARTS]

A long, low block is cut into PARTS pieces from left to right, stacked top
to bottom with a white gap between them (kabru_bias uses 2; the default is 1).
"""

import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2000
GAP = 16


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = arguments[0], arguments[1]
    try:
        parts = int(arguments[2]) if len(arguments) == 3 else 1
    except ValueError:
        parts = 0
    if parts < 1:
        print(f"PARTS must be a whole number of at least 1, not {arguments[2]}", file=sys.stderr)
        return 2
    if not os.path.isfile(gds):
        print(f"no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    whole = view.active_cellview().cell.dbbox().enlarged(1, 1)
    step = whole.width() / parts
    height = round(WIDTH * whole.height() / step)
    rows = []
    for part in range(parts):
        window = db.DBox(whole.left + part * step, whole.bottom, whole.left + (part + 1) * step, whole.top)
        rows.append(view.get_pixels_with_options(WIDTH, height, 1, 2, 0, window).to_bytes()[8:])
        if part < parts - 1:
            gap = lay.PixelBuffer(WIDTH, GAP)
            gap.fill(0xffffffff)
            rows.append(gap.to_bytes()[8:])

    # a pixel buffer's bytes are its width and height, then its rows of pixels
    total = parts * height + (parts - 1) * GAP
    picture = lay.PixelBuffer.from_bytes(struct.pack("<II", WIDTH, total) + b"".join(rows))
    picture.write_png(png)
    print(f"wrote {png}, {WIDTH} x {total} pixels, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
