import os

import pya

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
out = os.path.join(root, "doc", "plots", "tia_core_layout.png")
os.makedirs(os.path.dirname(out), exist_ok=True)

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "tia_core.gds"))
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the cap plates and straps would hide the devices: MIM and TopMetal1 are drawn hollow, and the
# plates, vias and marks not at all
for layer in view.each_layer():
    if layer.source_layer in (36, 126, 125, 129, 67, 66, 128, 52, 51, 63):
        layer.visible = layer.source_layer in (36, 126)
        layer.dither_pattern = 1
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(out, int(1000 * box.width() / box.height()) + 20, 1000)
print(out, os.path.getsize(out), "bytes")
