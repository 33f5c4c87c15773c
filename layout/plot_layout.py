#!/usr/bin/env python3
"""plot_layout: draw a GDS layout to a PNG with KLayout's Python module (make layout-png).

    $PYTHON_EXE layout/plot_layout.py build/layout/ring.gds docs/layout.png
    $PYTHON_EXE layout/plot_layout.py build/layout/pfd.gds docs/layout_pfd.png 600

The optional third argument is the image's width in pixels (default 1100).

Draws the top cell, all levels flattened, with one fill colour for each drawn layer of the
SG13G2 stack below (layer/datatype numbers of the kit's layer table), and the GDS's own
text labels (the port names). Nothing else is drawn: no annotation that the GDS does not hold.
Fails when the file has no cell, or none of these layers.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype): (name, colour), drawn bottom to top
LAYERS = {
    (31, 0): ("NWell", 0xc8c8c8),
    (1, 0): ("Activ", 0x2ca02c),
    (5, 0): ("GatPoly", 0xd62728),
    (8, 0): ("Metal1", 0x1f77b4),
    (10, 0): ("Metal2", 0xe377c2),
    (30, 0): ("Metal3", 0x17becf),
    (50, 0): ("Metal4", 0x8c564b),
    (67, 0): ("Metal5", 0xbcbd22),
    (36, 0): ("MIM", 0x9467bd),
    (126, 0): ("TopMetal1", 0xff7f0e),
}
WIDTH_PX = 1100


def plot(gds, png, width_px=WIDTH_PX):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.0")
    index = view.load_layout(gds, 0)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if not tops:
        raise SystemExit(f"plot_layout: {gds} holds no cell")
    view.max_hier()
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        if key in LAYERS:
            colour = LAYERS[key][1]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 1 if LAYERS[key][0] == "NWell" else 5
            props.visible = True
            shown += 1
        else:
            props.visible = False
        view.set_layer_properties(it, props)
        it.next()
    if shown == 0:
        raise SystemExit(f"plot_layout: {gds} has none of the plotted layers")
    box = tops[0].dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(width_px * (box.height() + 2.0) / (box.width() + 2.0))
    view.save_image(png, width_px, height)
    print(f"plot_layout: {png} from {gds} (cell {tops[0].name}, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]")
    width = int(sys.argv[3]) if len(sys.argv) == 4 else WIDTH_PX
    if width < 100:
        raise SystemExit(f"plot_layout: width {width} px is too small")
    plot(sys.argv[1], sys.argv[2], width)
