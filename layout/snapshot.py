# ============================================================================
# snapshot.py  PNG of the ota layout, run under klayout -zz
# ============================================================================
# klayout -zz -r layout/snapshot.py -rd gds=build/gds/ota.gds -rd png=doc/ota_layout.png
import os

import pya

# ---- layers shown ----
#  layer     colour     fill
SHOWN = [
    ((64, 20), 0x8fbc8f, 0),
    ((64, 18), 0x6a5acd, 0),
    ((65, 20), 0x2e8b57, 1),
    ((65, 44), 0x9acd32, 1),
    ((66, 20), 0xd22d2d, 1),
    ((86, 20), 0xffa500, 0),
    ((68, 20), 0x4169e1, 1),
    ((69, 20), 0xda70d6, 1),
    ((70, 20), 0x20b2aa, 1),
    ((71, 20), 0xb8860b, 1),
    ((89, 44), 0x404040, 0),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()
for (layer, datatype), colour, fill in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if fill else 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 900, 900)
