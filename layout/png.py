"""Picture of a block's layout from its GDS, in the kit's layer colours.

    $PYTHON_EXE layout/png.py [GDS [PNG]]
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1800


def main(arguments):
    gds = arguments[0] if arguments else "build/layout/kabru_ring.gds"
    png = arguments[1] if len(arguments) > 1 else "doc/kabru_ring_layout.png"
    if not os.path.isfile(gds):
        print(f"no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"wrote {png}, {WIDTH} x {height} pixels, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
