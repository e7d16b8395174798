"""Macro top cell and its LEF abstract"""

import re
import subprocess
from itertools import permutations

import gdstk

from draw import KIT, LAYER, OUT, ROOT, label, rect, via, wire

# Rows of blocks, left to right; the upper row has its pins on its bottom edge, the lower row on its top edge
UPPER = ["mirror", "ladder"]
LOWER = ["qarray", "bgres", "ota", "startup", "otabias"]
GAP = 4.0
TRACK = 0.6
RAIL = 3.0
SPACE = 1.0
# Pins that the ladder carries to the macro's top edge
EDGE_PINS = ["VREF", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
SUPPLIES = ("VDD", "GND")


def connections():
    """Ports of every subcircuit, and the top-level net of each block's port."""
    ports = {}
    for path in (ROOT / "netlist").glob("*.spice"):
        for match in re.finditer(r"^\.subckt (\w+) (.*)$", path.read_text(), re.M):
            ports[match[1]] = match[2].split()
    nets = {}
    top = (ROOT / "netlist/wakeref.spice").read_text()
    for line in top.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            block = words[-1]
            nets[block] = dict(zip(ports[block], words[1:-1]))
    return ports, nets


def pads(cell):
    """Labelled met3 pads of a block, by label, as boxes."""
    found = {}
    shapes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=LAYER["met3"], datatype=20, depth=0)]
    for text in cell.labels:
        if text.layer != LAYER["met3"]:
            continue
        x, y = text.origin
        under = [box for box in shapes if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        if not under:
            raise SystemExit(f"{cell.name}: label {text.text} lies on no met3 pad")
        (x0, y0), (x1, y1) = min(under, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        found[text.text] = (x0, y0, x1, y1)
    return found


def order_tracks(stubs):
    """Top-to-bottom order of the channel's tracks, so that no upper stub crosses a lower stub of another net.

    Returns None where the stubs cross in a cycle, which no order of whole tracks can serve.
    """
    above = {net: set() for net in {stub[0] for stub in stubs}}
    for net, side, x0, x1 in stubs:
        for other, other_side, u0, u1 in stubs:
            if side == "upper" and other_side == "lower" and net != other and x0 < u1 + SPACE and u0 < x1 + SPACE:
                above[net].add(other)
    order, placed = [], set()
    while len(order) < len(above):
        free = sorted(net for net in above if net not in placed and not any(
            net in above[other] for other in above if other not in placed))
        if not free:
            return None
        # Supplies go to the edges of the channel, signals between them
        net = free[0] if "VDD" not in free else "VDD"
        order.append(net)
        placed.add(net)
    return order


def arrange(blocks, nets, lower_order, upper_order):
    """Places of both rows, the channel pads by net and the track order, or None."""
    lower, x = {}, 0.0
    for name in lower_order:
        (x0, _), (x1, y1) = blocks[name].bounding_box()
        lower[name] = (x - x0, -y1)
        x += x1 - x0 + GAP

    # Put the mirror's G pad over the amplifier's, and the other upper block beside the mirror
    mirror_pads, ota_pads = pads(blocks["mirror"]), pads(blocks["ota"])
    g_ota = lower["ota"][0] + (ota_pads["G"][0] + ota_pads["G"][2]) / 2
    mirror_x = g_ota - (mirror_pads["G"][0] + mirror_pads["G"][2]) / 2
    (m0, _), (m1, _) = blocks["mirror"].bounding_box()
    (l0, _), (l1, _) = blocks["ladder"].bounding_box()
    upper = {"mirror": [mirror_x, None]}
    if upper_order[0] == "mirror":
        upper["ladder"] = [mirror_x + m1 + GAP - l0, None]
    else:
        upper["ladder"] = [mirror_x + m0 - GAP - l1, None]

    # Collect the pads that face the channel, by net
    stubs, points = [], {}
    for row, placed in (("lower", lower), ("upper", upper)):
        for name, (dx, _) in placed.items():
            for port, (x0, y0, x1, y1) in pads(blocks[name]).items():
                net = nets[name][port]
                if net in EDGE_PINS:
                    continue
                stubs.append((net, row, dx + x0, dx + x1))
                points.setdefault(net, []).append((row, name, port, dx + x0, dx + x1))
    order = order_tracks(stubs)
    if order is None:
        return None
    lefts = [x for x, _ in lower.values()] + [x for x, _ in upper.values()]
    rights = [lower[name][0] + blocks[name].bounding_box()[1][0] for name in lower]
    rights += [upper[name][0] + blocks[name].bounding_box()[1][0] for name in upper]
    return max(rights) - min(lefts), lower, upper, points, order


def main():
    ports, nets = connections()
    blocks = {}
    library = gdstk.Library()
    for name in UPPER + LOWER:
        source = gdstk.read_gds(str(OUT / f"{name}.gds"))
        for cell in source.cells:
            if cell.name not in {existing.name for existing in library.cells}:
                library.add(cell)
        blocks[name] = [cell for cell in source.cells if cell.name == name][0]
    top = gdstk.Cell("wakeref")
    library.add(top)

    # Take the shortest arrangement of the rows whose channel can be wired by whole tracks
    found = []
    for upper_order in (UPPER, UPPER[::-1]):
        for lower_order in permutations(LOWER):
            arranged = arrange(blocks, nets, list(lower_order), list(upper_order))
            if arranged:
                found.append(arranged)
    if not found:
        raise SystemExit("channel: every arrangement of the rows crosses stubs in a cycle")
    width, lower, upper, points, order = min(found, key=lambda arranged: arranged[0])

    # Size the channel
    widths = {net: RAIL if net in SUPPLIES else TRACK for net in order}
    height = SPACE + sum(widths[net] + SPACE for net in order) + SPACE
    y, tracks = height, {}
    for net in order:
        y -= SPACE + widths[net]
        tracks[net] = y + widths[net] / 2

    # Place the upper row on the channel, bottoms level
    for name in UPPER:
        (_, y0), _ = blocks[name].bounding_box()
        upper[name][1] = height - y0
    for placed in (lower, upper):
        for name, origin in placed.items():
            top.add(gdstk.Reference(blocks[name], tuple(origin)))

    # Find the left end of the blocks, where the rails and PD leave the macro
    left = top.bounding_box()[0][0]

    # Drop a met3 stub from each pad to its net's track, and run the track on met4
    for net, entries in points.items():
        centre = tracks[net]
        xs = []
        for row, name, port, x0, x1 in entries:
            middle = (x0 + x1) / 2
            edge = 0.0 if row == "lower" else height
            rect(top, "met3", x0, min(edge, centre), x1, max(edge, centre))
            via(top, middle, centre, "met3", "met4", 2 if x1 - x0 >= 2.0 else 1)
            xs.append(middle)
        # Reach the macro's left edge, which the widest rail sets, from each edge net's track
        start = left - RAIL / 2 + widths[net] / 2 if net in SUPPLIES + ("PD",) else min(xs)
        wire(top, "met4", start, centre, max(xs), centre, widths[net])
        if net in SUPPLIES + ("PD",):
            label(top, "met4", net, left + 0.5, centre)

    # Carry the ladder's edge pins up to the macro's top edge
    macro_top = top.bounding_box()[1][1]
    dx, dy = upper["ladder"]
    for port, (x0, y0, x1, y1) in pads(blocks["ladder"]).items():
        net = nets["ladder"][port]
        if net in EDGE_PINS:
            rect(top, "met3", dx + x0, dy + y0, dx + x1, macro_top)
            label(top, "met3", net, dx + (x0 + x1) / 2, macro_top - 0.5)

    # Move the lower left corner of the macro to the origin
    (x0, y0), (x1, y1) = top.bounding_box()
    for polygon in top.polygons:
        polygon.translate(-x0, -y0)
    for item in top.references + top.labels:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)

    library.write_gds(str(OUT / "wakeref.gds"))
    print(f"wrote {OUT / 'wakeref.gds'}, {x1 - x0:.1f} x {y1 - y0:.1f} um, channel {height:.1f} um, tracks {' '.join(order)}")
    abstract(ports["wakeref"])


def abstract(ports):
    """LEF abstract of the top cell, written by Magic, with the pins in the order of the subcircuit."""
    lines = ["gds read wakeref.gds", "load wakeref", "select top cell", "port makeall"]
    for index, port in enumerate(ports, 1):
        use = {"VDD": "power", "GND": "ground"}.get(port, "signal")
        direction = {"VREF": "output", "VDD": "inout", "GND": "inout"}.get(port, "input")
        lines += [f"port {port} index {index}", f"port {port} use {use}", f"port {port} class {direction}"]
    lines += ["lef write wakeref.lef -hide", "quit -noprompt"]
    script = OUT / "wakeref_lef.tcl"
    script.write_text("\n".join(lines) + "\n")
    (OUT / "wakeref.lef").unlink(missing_ok=True)
    rc = KIT / "libs.tech/magic/sky130A.magicrc"
    with open(OUT / "wakeref_lef.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=OUT,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    if not (OUT / "wakeref.lef").exists():
        raise SystemExit(f"Magic wrote no LEF; see {OUT / 'wakeref_lef.log'}")
    print("wrote", OUT / "wakeref.lef")


if __name__ == "__main__":
    main()
