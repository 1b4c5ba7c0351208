# ==============================================================================
# plot_layout.py  PNG of a drawn GDS with a title line
# ==============================================================================
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -rd title=TEXT -r layout/plot_layout.py

import pya

LAYERS = [
    (64, 20, 0x9bbcd9, 2, "nwell"),
    (65, 20, 0x3fae49, 0, "diff"),
    (66, 20, 0xd9342b, 0, "poly"),
    (67, 20, 0x8d5aa8, 3, "li1"),
    (68, 20, 0x2a64c5, 3, "met1"),
    (69, 20, 0xc552c7, 5, "met2"),
    (70, 20, 0x2fb3b3, 9, "met3"),
    (89, 44, 0x505050, 1, "capm"),
    (71, 20, 0xe0a020, 7, "met4"),
    (255, 0, 0x000000, 1, "title"),
]

view = pya.LayoutView()
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
top = layout.top_cell()
frame = top.dbbox()

# title as a text above the drawing; the view draws texts at a fixed size
title_layer = layout.layer(255, 0)
top.shapes(title_layer).insert(pya.DText(title, frame.left, frame.top + 0.06 * frame.height()))

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0")
view.clear_layers()
for layer, datatype, color, pattern, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

box = frame.enlarged(0.02 * frame.width(), 0.02 * frame.height())
box = pya.DBox(box.left, box.bottom, box.right, frame.top + 0.1 * frame.height())
view.save_image_with_options(png, 800, 840, 0, 0, 0, box, True)
print(f"wrote {png}")
