"""Picture of the drawn macro, written to doc/macro_layout.png"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout"
PNG = ROOT / "doc/macro_layout.png"

merged = GDS / "wakeref.gds"
if not merged.exists():
    sys.exit(f"no {merged}: run make gds first")

# solid layers on white, no hatching, so the file stays small
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(merged), 0)
view.max_hier()
shown = {(64, 20): "#c8e6c9", (65, 20): "#66bb6a", (65, 44): "#a5d6a7", (66, 20): "#e53935", (67, 20): "#8d6e63",
         (68, 20): "#1e88e5", (69, 20): "#8e24aa", (70, 20): "#00897b", (71, 20): "#f9a825", (89, 44): "#ffcc80"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in shown
    if key in shown:
        properties.fill_color = properties.frame_color = int(shown[key][1:], 16)
        properties.dither_pattern = 0
        properties.transparent = True
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(str(PNG), 1200, 900)
print("wrote", PNG)
