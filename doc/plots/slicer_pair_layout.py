import pya

# run in batch KLayout:
# klayout -b -rd gds=build/layout/rx_slicer_pair.gds -rd png=doc/plots/slicer_pair_layout.png -r doc/plots/slicer_pair_layout.py
LAYERS = [
    ("nwell", 64, 20, "#c8d8ff"),
    ("diff", 65, 20, "#3a9a3a"),
    ("tap", 65, 44, "#8fcf8f"),
    ("poly", 66, 20, "#d03030"),
    ("li", 67, 20, "#a060c0"),
    ("met1", 68, 20, "#3060d0"),
    ("met2", 69, 20, "#d0a020"),
    ("met3", 70, 20, "#20a0a0"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 720)
