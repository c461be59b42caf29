#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   Generates doc/tk_core_layout.png from the core GDS
# ------------------------------------------------------------------------------
# Run with $PYTHON_EXE (it has the klayout module) from the project root, after
# make layout. The upper view is the whole core, the two lower ones its right
# end at full height: the last cells, the header and tk_det_lo, then
# tk_det_st.
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/tk_core.gds"
PNG = "doc/tk_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1400
UPPER = 150
LOWER = 360

# layers shown: well, diffusion, tap, poly, local interconnect, metal 1 and 2
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20)}


def view_of(box):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_box(box)
    return view


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    whole = top.dbbox()

    # the right end at full height, in two views: the last cells onwards
    cells = sorted(inst.dbbox() for inst in top.each_inst() if inst.cell.name == "tk_cell")
    bottom, height = whole.bottom - 0.3, whole.height() + 0.6
    span = height * WIDTH / LOWER
    first = cells[-2].left - 0.5
    second = whole.right + 0.5 - span
    views = [view_of(whole).get_pixels_with_options(WIDTH, UPPER)]
    for left in (first, second):
        box = db.DBox(left, bottom, left + span, bottom + height)
        views.append(view_of(box).get_pixels_with_options(WIDTH, LOWER))

    sheet = lay.PixelBuffer(WIDTH, UPPER + 2 * LOWER)
    sheet.fill(0xffffff)
    top_row = 0
    for view in views:
        for y in range(view.height()):
            for x in range(WIDTH):
                sheet.set_pixel(x, top_row + y, view.pixel(x, y))
        top_row += view.height()
    sheet.write_png(PNG)
    print(f"wrote {PNG}, {whole.width():.1f} um x {whole.height():.1f} um")


if __name__ == "__main__":
    main()
