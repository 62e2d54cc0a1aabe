# =============================================================================
# plot_layout.py  generates the layout PNG of one drawn cell
# =============================================================================

# Run from the project root after make layout:
#   klayout -zz -rd cell=rssi -r doc/plots/plot_layout.py
# Without cell it draws the post-amplifier. The kit's layer properties hide
# most drawing layers in a batch view, so KLayout's default colours are used.
# The no-fill shapes are hidden, as they cover the whole cell.

import os

import pya

ROOT = os.getcwd()
CELL = globals().get("cell", "postamp")
GDS = os.path.join(ROOT, "build", "layout", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", "plots", CELL + "_layout.png")
WIDTH = 1400

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if props.source_datatype == 23:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = max(300, min(900, int(WIDTH * box.height() / box.width() * 1.15)))
view.save_image(PNG, WIDTH, height)
print("wrote", PNG)
