# ============================================================================
# layout_png.py  Picture of a drawn macro, whole or with its left end
# ============================================================================
# make layout-png runs it as
#   $PYTHON_EXE layout/layout_png.py build/layout/speckcentroid.gds doc/channel_layout.png 0
# A zoom of 0 um draws the macro whole and nothing below it.
import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown, bottom up
# ----------------------------------------------------------------------------
#          name      layer  type  colour     dither
LAYERS = [
    ("nwell",    64,   20,  0x9c9c9c,  5),
    ("diff",     65,   20,  0x2ca02c,  0),
    ("tap",      65,   44,  0x8fbc8f,  0),
    ("poly",     66,   20,  0xd62728,  0),
    ("li",       67,   20,  0x9467bd,  9),
    ("metal1",   68,   20,  0x1f77b4,  1),
    ("metal2",   69,   20,  0xff7f0e,  2),
    ("metal3",   70,   20,  0x17becf,  3),
    ("metal4",   71,   20,  0xe377c2, 10),
]

WIDTH = 1600
BACKGROUND = 0xffffffff


def render(view, box, width, height):
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox())


def main(gds, png, zoom_um):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # whole macro above, its left end below
    top = view.cellview(index).layout().top_cell()
    whole = top.dbbox()
    first = db.DBox(whole.left, whole.bottom, whole.left + zoom_um, whole.top).enlarged(0.5, 0.5)
    whole = whole.enlarged(1.0, 1.0)
    whole_height = round(WIDTH * whole.height() / whole.width())
    upper = render(view, whole, WIDTH, whole_height)
    if zoom_um <= 0:
        upper.write_png(png)
        return
    cell_height = round(WIDTH * first.height() / first.width())
    lower = render(view, first, WIDTH, cell_height)

    picture = lay.PixelBuffer(WIDTH, whole_height + cell_height)
    picture.fill(BACKGROUND)
    for y in range(whole_height):
        for x in range(WIDTH):
            picture.set_pixel(x, y, upper.pixel(x, y))
    for y in range(cell_height):
        for x in range(WIDTH):
            picture.set_pixel(x, whole_height + y, lower.pixel(x, y))
    picture.write_png(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png ZOOM_UM")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
