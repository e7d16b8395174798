"""Core layout: qarray and ota"""

import math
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


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=5))


def sizes():
    values = {}
    for line in (ROOT / "netlist/sizes.spice").read_text().splitlines():
        match = re.match(r"\.param (\w+)=([-+.\deE]+)", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def generate(devices):
    """Draw each device with Magic's generator, one GDS each, and return the device cells by name."""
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
    (OUT / "devices.tcl").write_text("\n".join(lines) + "\n")
    rc = KIT / "libs.tech/magic/sky130A.magicrc"
    with open(OUT / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                       cwd=OUT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    # Share one cell between devices of equal size, which Magic gives the same name
    cells, drawn = {}, {}
    for name in devices:
        top = [cell for cell in gdstk.read_gds(str(OUT / f"{name}.gds")).cells if cell.name == name][0]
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


def ota(param):
    ring = {"guard": 1, "viagl": 100, "viagr": 100}
    lvt, nlvt = "pfet_01v8_lvt", "nfet_01v8_lvt"
    devices = {
        "pair": (lvt, dict(w=param["w_in"] / 4, l=param["l_in"], nf=2, **ring)),
        "load": (nlvt, dict(w=param["w_nl"] / 2, l=param["l_nl"], nf=1, **ring)),
        "mn6": (nlvt, dict(w=param["w_n6"] / 2, l=param["l_nl"], nf=2, **ring)),
        "mp12": (lvt, dict(w=param["w_pb"], l=param["l_pb"], nf=1, **ring)),
        "mp11": (lvt, dict(w=param["w_pt"] / 4, l=param["l_pt"], nf=4, **ring)),
        "mp7": (lvt, dict(w=param["w_p7"] / 2, l=param["l_pb"], nf=2, **ring)),
        # The switches have one gate contact each, so that a drain can leave on met1 past the gate.
        "mpd2": ("pfet_01v8", dict(w=1, l=0.5, nf=1, botc=0, **ring)),
        "mps": ("pfet_01v8", dict(w=param["w_ts"] / 3, l=0.5, nf=3, botc=0, **ring)),
        "mnd1": ("nfet_01v8", dict(w=1, l=0.5, nf=1, topc=0, **ring)),
        "rz": ("res_high_po_0p69", dict(l=param["l_rz"], nx=4)),
        "cc": ("cap_mim_m3_1", dict(w=param["w_cc"], l=param["w_cc"])),
        "cf": ("cap_mim_m3_1", dict(w=param["w_cf"], l=param["w_cf"])),
    }
    cells = generate(devices)
    print("placing and wiring ota")
    cell = gdstk.Cell("ota")

    def half_height(name):
        (_, y0), (_, y1) = cells[name].bounding_box()
        return (y1 - y0) / 2

    def ring_pitch(name):
        probe = gdstk.Cell("probe")
        return -2 * Placed(probe, cells[name], 0, 0).rings[0]

    # Stack the rows: NMOS, input pair, PMOS bias, with channels between
    y_nmos = 0.0
    c_d1 = y_nmos + half_height("mn6") + 0.8
    c_x = c_d1 + 1.2
    c_inp = c_x + 1.2
    y_pair = c_inp + 0.8 + half_height("pair")
    c_inn = y_pair + half_height("pair") + 0.8
    c_vbp = c_inn + 1.2
    y_bias = c_vbp + 0.8 + half_height("mp11")

    # Place the input pair as D A B B A D, in one well on S
    pitch = ring_pitch("pair")
    pair = [Placed(cell, cells["pair"], 3.5 + k * pitch, y_pair) for k in range(6)]
    mp1, mp2 = [pair[1], pair[4]], [pair[2], pair[3]]
    for dummy in (pair[0], pair[5]):
        dummy.short_top(cell)
    s_net = [x for unit in pair for x in unit.rings] + [x for unit in pair[1:5] for x in unit.strips[::2]]
    s_net += pair[0].strips + pair[5].strips
    strap(cell, y_pair - 4, sorted(set(s_net)))
    strap(cell, y_pair, [unit.strips[1] for unit in mp1])
    strap(cell, y_pair + 4, [unit.strips[1] for unit in mp2])
    gates(cell, [bar for unit in mp1 for bar in unit.top], c_inn)
    gates(cell, [bar for unit in mp2 for bar in unit.bottom], c_inp)
    label(cell, "met1", "INN", mp1[0].x, c_inn)
    label(cell, "met1", "INP", mp2[0].x, c_inp)

    # Place the mirror load as D A B B A D, A being the diode MN3
    pitch = ring_pitch("load")
    load = [Placed(cell, cells["load"], 3.5 + k * pitch, y_nmos) for k in range(6)]
    mn3, mn4 = [load[1], load[4]], [load[2], load[3]]
    for dummy in (load[0], load[5]):
        dummy.short_top(cell)
    for unit in mn3:
        unit.diode(cell, 1, unit.top)
    mn6 = Placed(cell, cells["mn6"], load[5].box[2] + 2.5 - cells["mn6"].bounding_box()[0][0], y_nmos)
    mnd1 = Placed(cell, cells["mnd1"], mn6.box[2] + 0.6 - cells["mnd1"].bounding_box()[0][0], y_nmos)

    # Run GND through the NMOS row to the source of MND1
    gnd = [x for unit in load for x in unit.rings] + [unit.strips[0] for unit in mn3 + mn4]
    gnd += load[0].strips + load[5].strips + mn6.rings + mn6.strips[::2] + [mnd1.rings[0], mnd1.strips[0]]
    strap(cell, y_nmos, sorted(set(gnd)))
    label(cell, "met2", "GND", load[0].rings[0], y_nmos)

    # Join D1 from the mirror gates to MP1
    gates(cell, [bar for unit in mn3 + mn4 for bar in unit.top], c_d1, extra=[mp1[0].strips[1]])
    wire(cell, "met3", mp1[0].strips[1], c_d1, mp1[0].strips[1], y_pair)
    via(cell, mp1[0].strips[1], c_d1, "met1", "met4")
    via(cell, mp1[0].strips[1], y_pair, "met2", "met3")

    # Join X from MP2 and MN4 to MN6, MND1 and Cc
    riser = (load[5].box[2] + mn6.box[0]) / 2
    strap(cell, y_nmos + 1.5, [unit.strips[1] for unit in mn4], extra=[riser])
    wire(cell, "met2", riser, y_nmos + 1.5, riser, c_x)
    x_column = mp2[0].strips[1]
    wire(cell, "met3", x_column, c_x, x_column, y_pair + 4)
    via(cell, x_column, y_pair + 4, "met2", "met3")
    via(cell, x_column, c_x, "met2", "met3")
    gates(cell, mn6.top, c_x)
    via(cell, (mn6.top[0][0] + mn6.top[0][2]) / 2, c_x, "met1", "met2")
    drain = mnd1.tall[2]
    rect(cell, "met1", drain[0], drain[3] - 0.3, drain[2], c_x)
    via(cell, mnd1.strips[1], c_x, "met1", "met2")
    wire(cell, "met2", x_column, c_x, mnd1.strips[1], c_x)

    # Bring out PD
    bar = mnd1.bottom[0]
    wire(cell, "met1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, (bar[0] + bar[2]) / 2, mnd1.box[1] - 0.6)
    label(cell, "met1", "PD", (bar[0] + bar[2]) / 2, mnd1.box[1] - 0.6)

    # Place the bias row, MP7 over MN6 and then MPS and MP11 evenly between MP12 and MP7
    # MP12 sits 0.8 um left of the pair, so that the even spread leaves 1.32 um between n-wells,
    # just above their spacing of 1.27 um.
    mp12 = Placed(cell, cells["mp12"], pair[0].x - 0.8, y_bias)
    mp7 = Placed(cell, cells["mp7"], mn6.x, y_bias)
    (s0, _), (s1, _) = cells["mps"].bounding_box()
    (t0, _), (t1, _) = cells["mp11"].bounding_box()
    gap = snap((mp7.box[0] - mp12.box[2] - (s1 - s0) - (t1 - t0)) / 3)
    mps = Placed(cell, cells["mps"], mp12.box[2] + gap - s0, y_bias)
    mp11 = Placed(cell, cells["mp11"], mps.box[2] + gap - t0, y_bias)
    # MPD2 sits 1.6 um from MP7, since separate n-wells must be 1.27 um apart.
    mpd2 = Placed(cell, cells["mpd2"], mp7.box[2] + 1.6 - cells["mpd2"].bounding_box()[0][0], y_bias)
    mp12.diode(cell, 1, mp12.bottom)

    # Strap the wells, the bias sources and MPD2 to VDD
    vdd = mp12.rings + mps.rings + mp11.rings + mp7.rings + [mp12.strips[0], mpd2.rings[0], mpd2.strips[0]]
    vdd += mp11.strips[::2] + mp7.strips[::2]
    strap(cell, y_bias, sorted(set(vdd)))
    label(cell, "met2", "VDD", mp12.rings[0], y_bias)

    # Join VBP, and bring out PDB
    drain = mpd2.tall[2]
    gates(cell, mp12.bottom + mp11.bottom + mp7.bottom, c_vbp, extra=[mpd2.strips[1]])
    rect(cell, "met1", drain[0], c_vbp, drain[2], drain[1] + 0.3)
    label(cell, "met1", "VBP", mp12.x, c_vbp)
    bar = mpd2.top[0]
    wire(cell, "met1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, (bar[0] + bar[2]) / 2, mpd2.box[3] + 0.6)
    label(cell, "met1", "PDB", (bar[0] + bar[2]) / 2, mpd2.box[3] + 0.6)

    # Join the tail drains to MPS as ST, and drop S from MPS to the pair
    strap(cell, y_bias + 3, [*mps.strips[1::2], *mp11.strips[1::2]])
    strap(cell, y_bias - 2, mps.strips[::2])
    x_s = mps.strips[0]
    via(cell, x_s, y_bias - 2, "met2", "met3")
    wire(cell, "met3", x_s, y_pair - 4, x_s, y_bias - 2)
    via(cell, x_s, y_pair - 4, "met2", "met3")

    # Bring out PDBUF
    gates(cell, mps.top, mps.box[3] + 0.6)
    label(cell, "met1", "PDBUF", (mps.top[0][0] + mps.top[0][2]) / 2, mps.box[3] + 0.6)

    # Join G from MP7 and MN6 to Rz
    x_g = mn6.strips[1]
    via(cell, x_g, y_nmos + 2, "met1", "met3")
    via(cell, x_g, y_bias + 2, "met1", "met3")
    wire(cell, "met3", x_g, y_nmos + 2, x_g, y_bias + 2)
    label(cell, "met3", "G", x_g, y_pair)

    # Chain the four Rz units from G to Z
    rz = Placed(cell, cells["rz"], mpd2.box[2] + 4.0, y_pair)
    pads = sorted(rz.tall + rz.top + rz.bottom)
    tops = sorted([pad for pad in pads if pad[1] > rz.y])
    bottoms = sorted([pad for pad in pads if pad[1] < rz.y])
    for first, second in [(bottoms[0], bottoms[1]), (tops[1], tops[2]), (bottoms[2], bottoms[3])]:
        rect(cell, "met1", first[0], first[1], second[2], first[3])
    g_pad = ((tops[0][0] + tops[0][2]) / 2, (tops[0][1] + tops[0][3]) / 2)
    z_pad = ((tops[3][0] + tops[3][2]) / 2, (tops[3][1] + tops[3][3]) / 2)
    via(cell, *g_pad, "met1", "met3")
    wire(cell, "met3", x_g, g_pad[1], g_pad[0], g_pad[1])
    via(cell, *z_pad, "met1", "met4")

    # Place CF under the mirror load and Cc under MN6
    # CF's bottom-plate strip faces Cc, so VDD lies between D1 and X. Cc is turned by 180 degrees so
    # that its strip meets the X riser and its top plate reaches under Z at any size.
    cap_top = min(load[0].box[1], mn6.box[1], mnd1.box[1]) - 0.5
    spine = min(pair[0].box[0], mp12.box[0], load[0].box[0]) - 2.0
    cf = place(cell, cells["cf"], spine, cap_top)
    cc = place(cell, cells["cc"], riser - 0.3, cap_top, rotation=math.pi)

    # Drop D1 on met4 from the mirror gates onto CF, over MN3's own gate and drain
    x_d1 = mp1[0].strips[1]
    wire(cell, "met4", x_d1, c_d1, x_d1, top_plate(cf)[3] - 1.0)

    # Run a wide VDD spine up the left edge from CF's bottom plate to the VDD strap
    rect(cell, "met3", spine, cap_top - 0.1, spine + 2.0, y_bias + 1.0)
    wire(cell, "met2", spine + 1.0, y_bias, mp12.rings[0], y_bias)
    via(cell, spine + 1.0, y_bias, "met2", "met3", 3)

    # Drop X from the foot of its riser onto Cc's bottom plate
    via(cell, riser, y_nmos + 1.5, "met2", "met3")
    wire(cell, "met3", riser, y_nmos + 1.5, riser, cap_top - 0.5)

    # Bring Z down on met4 over the last Rz unit onto Cc's top plate
    plate = top_plate(cc)
    y_z = plate[3] - 1.0
    wire(cell, "met4", z_pad[0], z_pad[1], z_pad[0], y_z)
    wire(cell, "met4", z_pad[0], y_z, min(z_pad[0], plate[2] - 1.0), y_z)
    return cell


# pnp array, units by (row, column)
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
# The 6.7 um units overlap so that their collector rings merge, and 6.44 um keeps the base wells 1.27 um apart.
PITCH = 6.44
CENTRE = 3.35
Q1 = (2, 2)
Q2 = [(1, 1), (1, 2), (1, 3), (2, 1), (2, 3), (3, 1), (3, 2), (3, 3)]


def qarray():
    print("placing and wiring qarray")
    kit = gdstk.read_rawcells(str(KIT / "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    cell = gdstk.Cell("qarray")
    size = 4 * PITCH + 6.7

    # Place the 5x5 units, Q1 in the centre and Q2 around it
    for row in range(5):
        for column in range(5):
            x, y = column * PITCH, row * PITCH
            cell.add(gdstk.Reference(kit[PNP], (x, y)))
            used = (row, column) == Q1 or (row, column) in Q2
            # Tie base to collector, and a dummy's emitter to its base
            rect(cell, "li", x + 0.5, y + 3.2, x + (1.1 if used else 1.75), y + 3.5)
            if (row, column) in Q2:
                via(cell, x + CENTRE, y + CENTRE, "met1", "met2", 2)

    # Ring EB over the Q2 emitters, out to the right
    low, high = PITCH + CENTRE, 3 * PITCH + CENTRE
    for x0, y0, x1, y1 in [(low, low, high, low), (low, high, high, high), (low, low, low, high), (high, low, high, high)]:
        wire(cell, "met2", x0, y0, x1, y1, 1.0)
    wire(cell, "met2", high, 2 * PITCH + CENTRE, size, 2 * PITCH + CENTRE, 1.0)
    label(cell, "met2", "EB", size - 0.5, 2 * PITCH + CENTRE)

    # Bring EA from Q1 out to the left on met3
    middle = Q1[0] * PITCH + CENTRE
    via(cell, middle, middle, "met1", "met3", 2)
    wire(cell, "met3", 0, middle, middle, middle, 1.0)
    label(cell, "met3", "EA", 0.5, middle)

    # Strap GND along the bottom collector ring
    rect(cell, "met1", 0.2, 0.19, size - 0.2, 0.56)
    for k in range(int((size - 1.0) / 0.5)):
        x = 0.5 + k * 0.5
        rect(cell, "li", x, 0.29, x + 0.17, 0.46, 44)
    label(cell, "met1", "GND", 1.0, 0.375)
    return cell


def write(cell, name):
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(OUT / f"{name}.gds"))
    print("wrote", OUT / f"{name}.gds")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    write(qarray(), "qarray")
    write(ota(sizes()), "ota")


if __name__ == "__main__":
    main()
