# Delay chain layout image

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 900
detail_um = 26.0
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(box, pixels_x, hidden=()):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(layers)
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in hidden:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)
    pixels_y = round(pixels_x * box.height() / box.width())
    return view.get_pixels_with_options(pixels_x, pixels_y, 0, 1, 0.0, db.DBox())


# Render the whole block and a detail of its left end
print(f"reading {gds}")
layout = db.Layout()
layout.read(gds)
whole = layout.top_cell().dbbox()
overview = render(whole, width)
detail_box = db.DBox(whole.left, whole.bottom, whole.left + detail_um, whole.top)
print(f"rendering {whole.width():.1f} x {whole.height():.1f} um, detail of {detail_um} um without TopMetal1")
detail = render(detail_box, width, hidden=(126, 125))

# Stack the two with a white gap
gap = 8
image = lay.PixelBuffer(width, overview.height() + gap + detail.height())
image.fill(0xffffffff)
for y in range(overview.height()):
    for x in range(width):
        image.set_pixel(x, y, overview.pixel(x, y))
offset = overview.height() + gap
for y in range(detail.height()):
    for x in range(width):
        image.set_pixel(x, y + offset, detail.pixel(x, y))
image.write_png(png)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
