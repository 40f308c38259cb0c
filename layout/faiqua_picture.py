import pya

# gds, lyp and png come from klayout -rd, and size (width,height in pixels) if given
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
width, height = (int(v) for v in globals().get("size", "900,260").split(","))
view.save_image(png, width, height)
