# Draw a GDS as a PNG with KLayout's own renderer; run as
#     klayout -zz -r tools/layout_png.py -rd gds=build/gds/core.gds -rd png=doc/img/core_layout.png
import pya

SHOWN = {  # layer/datatype: (name, colour, dither pattern)
    (64, 20): ("nwell", 0x2060c0, 1),
    (65, 20): ("diff", 0x20a020, 0),
    (65, 44): ("tap", 0x80c040, 0),
    (66, 20): ("poly", 0xd02020, 0),
    (66, 13): ("polyres", 0xff8000, 0),
    (67, 20): ("li", 0x808080, 1),
    (68, 20): ("met1", 0x3050ff, 1),
    (69, 20): ("met2", 0xe040e0, 1),
    (70, 20): ("met3", 0x00b0b0, 1),
    (71, 20): ("met4", 0xc0a000, 5),
}

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/img/core_layout.png")
view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), (name, colour, dither) in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1050)
print(f"wrote {png}")
