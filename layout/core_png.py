import pya

gds = globals().get("gds") or "build/layout/core.gds"
png = globals().get("png") or "doc/core_layout.png"

# LAYERS
# GDS layer, datatype and fill colour; later layers are drawn on top
LAYERS = [
    (31, 0, 0xC8E6C9, "NWell"),
    (1, 0, 0x43A047, "Activ"),
    (5, 0, 0xE53935, "GatPoly"),
    (8, 0, 0x1E88E5, "Metal1"),
    (10, 0, 0x8E24AA, "Metal2"),
    (30, 0, 0xFB8C00, "Metal3"),
    (50, 0, 0x00897B, "Metal4"),
    (67, 0, 0x6D4C41, "Metal5"),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer < 30 else 5
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
bounds = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, round(width * bounds.height() / bounds.width()))
print(f"wrote {png}")
