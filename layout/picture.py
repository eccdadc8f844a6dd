# Sine array layout picture
#
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd out=PNG
# The upper panel shows the whole array, the lower one the plates at its
# west end.

import os

import pya

GDS = globals().get("gds", "build/extracted/sine_array.gds")
OUT = globals().get("out", "doc/sine_array_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1600
WHOLE_HEIGHT = 330
DETAIL_HEIGHT = 560
DETAIL_SPAN_UM = 140.0
GAP = 6

# Layers worth seeing: wells, poly, metals, MIM and the vias between them
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (129, 0),
         (126, 0), (134, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)}

# Open the layout with the kit's colours
print(f"picture: reading {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide marker, pin and label layers
layout = view.cellview(0).layout()
walker = view.begin_layers()
while not walker.at_end():
    node = walker.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_layer_properties(walker, node)
    walker.next()

top = view.active_cellview().cell
box = top.dbbox()
print(f"picture: {top.name} is {box.width():.1f} um by {box.height():.1f} um")


def render(region, height):
    """Pixels of one region of the layout, fitted into WIDTH by height."""
    view.zoom_box(region)
    return view.get_pixels_with_options(WIDTH, height, 1, 1, 0.0, pya.DBox())


# Draw the whole array, then the west end's dummies, plates, islands and straps
whole = render(box.enlarged(4.0, 4.0), WHOLE_HEIGHT)
detail_height_um = DETAIL_SPAN_UM * DETAIL_HEIGHT / WIDTH
detail_box = pya.DBox(box.left - 1.0, box.bottom - 1.0,
                      box.left - 1.0 + DETAIL_SPAN_UM, box.bottom - 1.0 + detail_height_um)
detail = render(detail_box, DETAIL_HEIGHT)

# Stack the two panels with a grey rule between them
picture = pya.PixelBuffer(WIDTH, WHOLE_HEIGHT + GAP + DETAIL_HEIGHT)
picture.fill(0xffa0a0a0)
for y in range(WHOLE_HEIGHT):
    for x in range(WIDTH):
        picture.set_pixel(x, y, whole.pixel(x, y))
for y in range(DETAIL_HEIGHT):
    for x in range(WIDTH):
        picture.set_pixel(x, WHOLE_HEIGHT + GAP + y, detail.pixel(x, y))
picture.write_png(OUT)
print(f"picture: wrote {OUT}, {os.path.getsize(OUT) // 1024} kB")
