"""Drawing helpers shared by the layout scripts"""

import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout"
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"

LAYER = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
ORDER = ["li", "met1", "met2", "met3", "met4"]
# cut above each layer (datatype 44): size, spacing, pad below, pad above
CUT = {"li": (0.17, 0.19, 0.0, 0.06), "met1": (0.15, 0.17, 0.09, 0.09),
       "met2": (0.2, 0.2, 0.09, 0.15), "met3": (0.2, 0.2, 0.15, 0.1)}
WIDTH = {"li": 0.3, "met1": 0.3, "met2": 0.33, "met3": 0.4, "met4": 0.4}
GRID = 0.005

# Kit cells keep their names, so that the top holds each once
KIT_CELLS = {"sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1, datatype=20):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer], datatype=datatype))


def wire(cell, layer, x0, y0, x1, y1, width=None):
    half = (width or WIDTH[layer]) / 2
    rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(cell, x, y, lower, upper, count=1):
    """Stack of count x count cuts on each level from lower up to upper, with their pads."""
    x, y = snap(x), snap(y)
    for level in range(ORDER.index(lower), ORDER.index(upper)):
        bottom, top = ORDER[level], ORDER[level + 1]
        size, space, below, above = CUT[bottom]
        span = size + (count - 1) * (size + space)
        for i in range(count):
            for j in range(count):
                cx = x - span / 2 + i * (size + space)
                cy = y - span / 2 + j * (size + space)
                rect(cell, bottom, cx, cy, cx + size, cy + size, 44)
        if below:
            rect(cell, bottom, x - span / 2 - below, y - span / 2 - below, x + span / 2 + below, y + span / 2 + below)
        rect(cell, top, x - span / 2 - above, y - span / 2 - above, x + span / 2 + above, y + span / 2 + above)


def centre(box):
    """Centre of a box given as (x0, y0, x1, y1)."""
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def stub(cell, x, y_from, y_to):
    """First-metal riser from y_from to y_to, with a via up to second metal at its end."""
    wire(cell, "met1", x, y_from, x, y_to)
    via(cell, x, y_to, "met1", "met2")


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=5))


def sizes():
    values = {}
    for line in (ROOT / "netlist/sizes.spice").read_text().splitlines():
        match = re.match(r"\.param (\w+)=([-+.\deE]+)", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def generate(devices, block):
    """Draw each device with Magic's generator, one GDS each, and return the device cells by name."""
    folder = OUT / block
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["proc make {type name changes} {",
             "  set p [sky130::${type}_defaults]",
             "  foreach {k v} $changes { dict set p $k $v }",
             "  load $name",
             "  box values 0 0 0 0",
             "  magic::gencell sky130::$type dev {*}$p",
             "  gds write $name.gds",
             "}"]
    for name, (kind, params) in devices.items():
        changes = " ".join(f"{key} {round(value, 3)}" for key, value in params.items())
        lines.append(f"make sky130_fd_pr__{kind} {name} {{{changes}}}")
    lines.append("quit -noprompt")
    print(f"generating {len(devices)} devices with Magic")
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    rc = KIT / "libs.tech/magic/sky130A.magicrc"
    with open(folder / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    # Share one cell between devices of equal size, which Magic gives the same name
    cells, drawn = {}, {}
    for name in devices:
        top = [cell for cell in gdstk.read_gds(str(folder / f"{name}.gds")).cells if cell.name == name][0]
        device = top.references[0].cell
        cells[name] = drawn.setdefault(device.name, device)
    return cells


class Placed:
    """A generated device placed at a point, with its first-metal pins in the parent's coordinates."""

    def __init__(self, parent, cell, x, y):
        parent.add(gdstk.Reference(cell, (x, y)))
        self.cell, self.x, self.y = cell, x, y
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = (x + x0, y + y0, x + x1, y + y1)
        self.tall, self.top, self.bottom = [], [], []
        for polygon in cell.polygons:
            if polygon.layer != LAYER["met1"] or polygon.datatype != 20:
                continue
            (a, b), (c, d) = polygon.bounding_box()
            shape = (x + a, y + b, x + c, y + d)
            if d - b > c - a:
                self.tall.append(shape)
            else:
                (self.top if b > 0 else self.bottom).append(shape)
        self.tall.sort()
        self.top.sort()
        self.bottom.sort()

    @property
    def rings(self):
        return [(self.tall[0][0] + self.tall[0][2]) / 2, (self.tall[-1][0] + self.tall[-1][2]) / 2]

    @property
    def strips(self):
        return [(shape[0] + shape[2]) / 2 for shape in self.tall[1:-1]]

    def short_top(self, parent):
        """Tie the gate to every diffusion strip at the top, for a dummy."""
        strips = self.tall[1:-1]
        rect(parent, "met1", strips[0][0], strips[0][3] - 0.3, strips[-1][2], self.top[0][3])

    def diode(self, parent, strip, bars):
        """Tie one diffusion strip to the nearest gate bar."""
        shape = self.tall[1 + strip]
        bar = min(bars, key=lambda bar: abs((bar[0] + bar[2]) / 2 - (shape[0] + shape[2]) / 2))
        if bar[1] > self.y:
            rect(parent, "met1", min(shape[0], bar[2] - 0.3), shape[3] - 0.3, max(shape[2], bar[0] + 0.3), bar[3])
        else:
            rect(parent, "met1", min(shape[0], bar[2] - 0.3), bar[1], max(shape[2], bar[0] + 0.3), shape[1] + 0.3)


def end_pads(reference):
    """First-metal end pads of a placed resistor array, as (top, bottom) lists sorted by x."""
    top, bottom = [], []
    for polygon in reference.get_polygons(layer=LAYER["met1"], datatype=20):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        (top if y0 > reference.origin[1] else bottom).append((x0, y0, x1, y1))
    return sorted(top), sorted(bottom)


def strap(cell, y, xs, extra=()):
    """Second-metal bar at height y, with a first-metal via at each x."""
    wire(cell, "met2", min([*xs, *extra]), y, max([*xs, *extra]), y)
    for x in xs:
        via(cell, x, y, "met1", "met2")


def place(cell, device, left, top, rotation=0.0):
    """Reference a device with its bounding box at left and top, and return the reference."""
    reference = gdstk.Reference(device, (0, 0), rotation=rotation)
    (x0, _), (_, y1) = reference.bounding_box()
    reference.origin = (snap(left - x0), snap(top - y1))
    cell.add(reference)
    return reference


def top_plate(reference):
    """Box of the fourth-metal top plate of a placed MIM capacitor."""
    plates = reference.get_polygons(layer=LAYER["met4"], datatype=20)
    (x0, y0), (x1, y1) = max(plates, key=lambda plate: plate.area()).bounding_box()
    return x0, y0, x1, y1


def gates(cell, bars, y, extra=()):
    """First-metal stubs from gate bars to a line at height y, and the line."""
    centres = [(bar[0] + bar[2]) / 2 for bar in bars]
    for centre, bar in zip(centres, bars):
        wire(cell, "met1", centre, (bar[1] + bar[3]) / 2, centre, y)
    wire(cell, "met1", min([*centres, *extra]), y, max([*centres, *extra]), y)



def write(cell):
    """Write a block's GDS, its device cells renamed after the block so that the top can hold every block."""
    library = gdstk.Library()
    for child in cell.dependencies(True):
        if not child.name.startswith(cell.name + "_") and child.name not in KIT_CELLS:
            child.name = f"{cell.name}_{child.name}"
        library.add(child)
    library.add(cell)
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / f"{cell.name}.gds"))
    print("wrote", OUT / f"{cell.name}.gds")


def pin(cell, name, x, edge, start=None, lower=None, width=1.0):
    """A met3 pad labelled name with its top side on the edge, reached on met4 from start on layer lower."""
    centre = edge - 0.5
    if start is not None:
        if lower != "met4":
            via(cell, *start, lower, "met4")
        wire(cell, "met4", start[0], start[1], x, start[1])
        wire(cell, "met4", x, start[1], x, centre)
        via(cell, x, centre, "met3", "met4")
    rect(cell, "met3", x - width / 2, edge - 1.0, x + width / 2, edge)
    label(cell, "met3", name, x, centre)
