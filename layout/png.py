import pya

layers = [
    ("nwell", 64, 20, 0xa0a0a0, 3),
    ("diff", 65, 20, 0x20a040, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("rpm", 86, 20, 0xe0a020, 1),
    ("met1", 68, 20, 0x2060e0, 5),
    ("met2", 69, 20, 0xc040b0, 9),
    ("met3", 70, 20, 0x20a0a0, 5),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for name, layer, datatype, color, pattern in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
for layer in (68, 69):
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/5@1"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 720, 1000)
