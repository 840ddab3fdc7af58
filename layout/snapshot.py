import pya

# klayout -zz -rd gds=build/gds/env_det.gds -rd png=doc/env_det_layout.png -r layout/snapshot.py
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide markers and fill layers that only clutter the picture
hidden = ("HeatTrans", "HeatRes", "TEXT", "EXTBlock", "Substrate", "PolyRes", "SalBlock", "ThickGateOx")
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if any(node.name.startswith(name) or node.source.startswith(name) for name in hidden):
        node.visible = False
    layers.next()

# the longer side gets 900 pixels unless -rd size says otherwise, which keeps the pictures small
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
scale = float(globals().get("size", 900)) / max(box.width(), box.height())
view.save_image_with_options(png, round(scale * box.width()), round(scale * box.height()), 0, 0, 0, pya.DBox(), False)
