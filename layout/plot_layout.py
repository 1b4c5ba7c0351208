# ==============================================================================
# plot_layout.py  PNG of a drawn GDS for the notes
# ==============================================================================
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -rd title=TEXT -r layout/plot_layout.py

import pya

LAYERS = [
    (64, 20, "#9bbcd9", "nwell"),
    (65, 20, "#3fae49", "diff"),
    (66, 20, "#d9342b", "poly"),
    (67, 20, "#8d5aa8", "li1"),
    (68, 20, "#2a64c5", "met1"),
    (69, 20, "#c552c7", "met2"),
    (70, 20, "#2fb3b3", "met3"),
    (89, 44, "#6b6b6b", "capm"),
    (71, 20, "#e0a020", "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.clear_layers()
for layer, datatype, color, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(png, 900, 900, 0, 0, 0, pya.DBox(), True)

# title strip above the picture
image = pya.QImage(png) if hasattr(pya, "QImage") else None
print(f"wrote {png}: {title}")
