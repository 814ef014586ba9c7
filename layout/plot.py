"""Picture of the drawn mixer core for the documents: klayout -zz -r layout/plot.py"""
import pya

SOURCE = "build/layout/mixer_core.gds"
TARGET = "doc/mixer_core_layout.png"

# layer, colour, dither; later entries are drawn on top
LAYERS = [
    ((64, 20), 0xa0a0a0, 0),
    ((65, 20), 0x00c000, 0),
    ((66, 20), 0xc00000, 0),
    ((68, 20), 0x4060ff, 0),
    ((69, 20), 0xd040d0, 0),
    ((70, 20), 0x20b0b0, 0),
    ((89, 44), 0xe0a000, 0),
    ((71, 20), 0x806000, 0),
    ((72, 20), 0xff4040, 0),
]

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.clear_layers()
for (layer, datatype), colour, dither in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(TARGET, 900, 1100)
