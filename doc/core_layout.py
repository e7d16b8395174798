"""Picture of the drawn core, written to doc/core_layout.png"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout"
PNG = ROOT / "doc/core_layout.png"

# the amplifier with the array to its right, on one top cell
layout = db.Layout()
for name in ("ota", "qarray"):
    if not (GDS / f"{name}.gds").exists():
        sys.exit(f"no {GDS / name}.gds: run make gds first")
    layout.read(str(GDS / f"{name}.gds"))
top = layout.create_cell("core")
ota, qarray = layout.cell("ota"), layout.cell("qarray")
gap = 10 / layout.dbu
top.insert(db.CellInstArray(ota.cell_index(), db.Trans(0, 0)))
shift = ota.bbox().right + gap - qarray.bbox().left
top.insert(db.CellInstArray(qarray.cell_index(), db.Trans(int(shift), int(ota.bbox().bottom - qarray.bbox().bottom))))
merged = GDS / "core.gds"
layout.write(str(merged))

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
view.save_image(str(PNG), 1400, 700)
print("wrote", PNG)
