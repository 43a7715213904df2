#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  Picture of one drawn cell from its GDS
# ==============================================================================
#
#   python3 scripts/layout_png.py build/layout/ccp_clkbuf.gds doc/layout_ccp_clkbuf.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 600
MARGIN    = 0.03


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 2:
        fail("usage: layout_png.py GDS PNG")
    gds, png = arguments

    # Kit colours
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        fail(f"no layer properties at {properties}")

    # Layout and its top cell
    if not os.path.isfile(gds):
        fail(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"{gds} cannot be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{gds} has an empty top cell {tops[0].name}")

    # Picture size from the cell outline
    frame = box.enlarged(MARGIN * max(box.width(), box.height()))
    scale = LONG_SIDE / max(frame.width(), frame.height())
    width  = max(1, round(frame.width() * scale))
    height = max(1, round(frame.height() * scale))

    # View
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    view.save_image_with_options(png, width, height, 0, 1, 0, frame, False)

    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"{png} was not written")
    print(f"layout_png: {png} {width} x {height} px, {tops[0].name}")


if __name__ == "__main__":
    main(sys.argv[1:])
