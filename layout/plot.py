import os
import sys

import klayout.lay as lay

gds, out = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Implant, contact and label layers are hidden, so rows, rails and buses stay readable at this size.
hidden = ("areaid", "pwell", "npc", "licon", "mcon", "via", "nsdm", "psdm", "hvtp", "lvtn", "text", "label", "pin")
for layer in view.each_layer():
    name = layer.source.lower() + " " + layer.name.lower()
    if any(word in name for word in hidden):
        layer.visible = False
view.save_image(out, 1200, 900)
