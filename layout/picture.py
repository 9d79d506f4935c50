# Makes doc/ptat_core_layout.png, the drawn core for the README: klayout -zz -r layout/picture.py -rd gds=... -rd png=...
import pya

# layer, datatype, name, colour; drawn bottom to top
LAYERS = [
    (65, 20, "diff", 0x2ca02c),
    (65, 44, "tap", 0x98df8a),
    (66, 20, "poly", 0xd62728),
    (67, 20, "li1", 0x9467bd),
    (68, 20, "met1", 0x1f77b4),
    (69, 20, "met2", 0xff7f0e),
    (70, 20, "met3", 0x8c564b),
    (89, 44, "capm", 0x17becf),
    (71, 20, "met4", 0xe377c2),
    (72, 20, "met5", 0x7f7f7f),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()

for layer, datatype, name, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 560, 0, 0, 0, pya.DBox(), False)
