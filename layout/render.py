import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# sky130 layer/datatype, fill colour, dither pattern (0 solid, 1 hollow, 2.. hatched)
LAYERS = [
    ((64, 20), 0xd8e8d0, 0, "nwell"),
    ((65, 20), 0x2e9e4a, 0, "diff"),
    ((65, 44), 0x7fbf3f, 0, "tap"),
    ((66, 20), 0xd02020, 0, "poly"),
    ((67, 20), 0x9a7fd0, 5, "li1"),
    ((68, 20), 0x2060e0, 9, "met1"),
    ((69, 20), 0xd040c0, 10, "met2"),
    ((70, 20), 0x20b0c0, 11, "met3"),
    ((89, 44), 0x8a5a20, 2, "capm"),
    ((71, 20), 0xe08a20, 12, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, dither, name in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d" % (layer, datatype)
    p.name = name
    p.fill_color = colour
    p.frame_color = colour
    p.dither_pattern = dither
    p.transparent = True
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)
