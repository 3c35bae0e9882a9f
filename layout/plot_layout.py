import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the layers that show the floor plan, drawn from the bottom up
shown = {
    (1, 0): "#80c080",     # Activ
    (5, 0): "#d04040",     # GatPoly
    (128, 0): "#a000a0",   # PolyRes
    (31, 0): "#c0c0ff",    # NWell
    (8, 0): "#4060ff",     # Metal1
    (10, 0): "#e0a000",    # Metal2
    (30, 0): "#00a0a0",    # Metal3
    (50, 0): "#a06000",    # Metal4
    (67, 0): "#606060",    # Metal5
    (36, 0): "#ff60ff",    # MIM
    (126, 0): "#303030",   # TopMetal1
    (134, 0): "#2080ff",   # TopMetal2
}
view.clear_layers()
for (layer, datatype), color in shown.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 5 if layer in (134, 126, 67, 36) else 0
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
# 1600 by 520 pixels unless -rd gives width and height
size = (int(globals().get("width", 1600)), int(globals().get("height", 520)))
view.save_image(png, *size)
