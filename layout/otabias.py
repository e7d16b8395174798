"""Amplifier bias layout"""

import math

import gdstk

from draw import LAYER, centre, end_pads, generate, label, place, rect, sizes, stub, via, wire, write

PITCH = 0.8
# NMOS units left to right: D dummy, a diode on IB, b sink from VBP
UNITS = "DbababababbabababD"


class Unit:
    """A transistor turned by 90 degrees, so that its source is at the bottom and its drain at the top."""

    def __init__(self, cell, device, x, y):
        self.reference = gdstk.Reference(device, (x, y), rotation=math.pi / 2)
        cell.add(self.reference)
        self.x, self.y = x, y
        self.gates = []
        for polygon in self.reference.get_polygons(layer=LAYER["met1"], datatype=20):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y1 - y0 > x1 - x0:
                self.gates.append((x0, y0, x1, y1))
            elif y0 > y:
                self.drain = (x0, y0, x1, y1)
            else:
                self.source = (x0, y0, x1, y1)
        self.gates.sort()
        taps = [polygon.bounding_box() for polygon in self.reference.get_polygons(layer=65, datatype=44)]
        self.ring_low = min(box[1][1] for box in taps) - 0.085
        self.ring_high = max(box[0][1] for box in taps) + 0.085
        self.ring_left = min(box[0][0] for box in taps) + 0.085

    def tie_gate(self, cell, end):
        """Join both gate bars to the drain (end 'drain') or the source (end 'source') on met1."""
        strip = getattr(self, end)
        left, right = self.gates[0][0], self.gates[-1][2]
        if end == "drain":
            rect(cell, "met1", left, self.gates[0][3] - 0.3, right, strip[3])
        else:
            rect(cell, "met1", left, strip[1], right, self.gates[0][1] + 0.3)

    def tie_source(self, cell):
        """Short the source to the guard ring on li."""
        rect(cell, "li", self.x - 0.3, self.ring_low, self.x + 0.3, (self.source[1] + self.source[3]) / 2)



def otabias(param):
    units = 64
    devices = {
        "rb": ("res_high_po_0p35", dict(l=param["l_rb"], nx=units + 2)),
        "mb": ("nfet_01v8", dict(w=param["w_nb"], l=param["l_nb"], nf=1, full_metal=0)),
        "msw": ("nfet_01v8", dict(w=1, l=1, nf=1, full_metal=0)),
    }
    cells = generate(devices, "otabias")
    print("placing and wiring otabias")
    cell = gdstk.Cell("otabias")

    # Resistor floor on top, its ends one dummy each
    rb = place(cell, cells["rb"], 0, 0)
    top, bottom = end_pads(rb)
    ring = cells["rb"].bounding_box()[1][1] - 0.13
    axis = rb.origin[1]
    for pad in (top[0], top[-1], bottom[0], bottom[-1]):
        inner = (pad[1] + pad[3]) / 2
        outer = axis + (ring if pad[1] > axis else -ring)
        rect(cell, "li", pad[0] + 0.02, inner, pad[2] - 0.02, outer)

    # Chain the units, VBP and NB both at the bottom
    for k in range(1, units):
        pad = top if k % 2 else bottom
        first, second = pad[k], pad[k + 1]
        rect(cell, "met1", first[0], first[1], second[2], first[3])

    # Tracks between the floor and the NMOS row
    y_ring = axis - ring
    y_nb, y_vbp, y_ib = (y_ring - PITCH * (k + 1) for k in range(3))
    y_row = y_ib - 0.8

    x_vbp, y_pad = centre(bottom[1])
    stub(cell, x_vbp, y_pad, y_vbp)
    x_nb, _ = centre(bottom[units])
    stub(cell, x_nb, y_pad, y_nb)

    # NMOS row, rings shared between neighbours
    (m0, n0), (m1, n1) = gdstk.Reference(cells["mb"], rotation=math.pi / 2).bounding_box()
    probe = Unit(gdstk.Cell("probe"), cells["mb"], 0, 0)
    pitch = 2 * (probe.x - probe.ring_left)
    left = 3.0 - m0
    y_unit = y_row - n1
    row = [Unit(cell, cells["mb"], left + k * pitch, y_unit) for k in range(len(UNITS))]
    for unit, role in zip(row, UNITS):
        unit.tie_source(cell)
        if role == "D":
            unit.tie_gate(cell, "source")
            unit.tie_gate(cell, "drain")
        elif role == "a":
            unit.tie_gate(cell, "drain")
            stub(cell, unit.x, centre(unit.drain)[1], y_ib)
        else:
            stub(cell, unit.x, centre(unit.drain)[1], y_vbp)

    # Gate strap through the active units
    active = [unit for unit, role in zip(row, UNITS) if role != "D"]
    y_gate = y_unit
    bars = [centre(bar)[0] for unit in active for bar in unit.gates]
    wire(cell, "met2", min(bars), y_gate, max(bars), y_gate)
    for x in bars:
        via(cell, x, y_gate, "met1", "met2")
    a_units = [unit for unit, role in zip(row, UNITS) if role == "a"]
    b_units = [unit for unit, role in zip(row, UNITS) if role == "b"]
    wire(cell, "met2", a_units[0].x, y_ib, a_units[-1].x, y_ib)
    wire(cell, "met2", x_vbp, y_vbp, b_units[-1].x, y_vbp)

    # Switch right of the row, drain up to NB
    (s0, _), (s1, _) = gdstk.Reference(cells["msw"], rotation=math.pi / 2).bounding_box()
    msw = Unit(cell, cells["msw"], row[-1].x + pitch / 2 + 1.5 - s0, y_unit)
    msw.tie_source(cell)
    stub(cell, msw.x, centre(msw.drain)[1], y_nb)
    wire(cell, "met2", x_nb, y_nb, msw.x, y_nb)

    # Ground below the row, from the dummies' and the switch's sources
    y_gnd = min(unit.ring_low for unit in row + [msw]) - 0.8
    for unit in (row[0], row[-1], msw):
        stub(cell, unit.x, centre(unit.source)[1], y_gnd)
    wire(cell, "met2", row[0].x, y_gnd, msw.x + s1 + 5.5, y_gnd)

    # Pins on met3 along the top edge
    y_top = axis + ring + 2.4

    def riser(name, x, y, width=1.2):
        via(cell, x, y, "met2", "met3")
        wire(cell, "met3", x, y, x, y_top - 0.6, 0.6)
        rect(cell, "met3", x - width / 2, y_top - 1.2, x + width / 2, y_top)
        label(cell, "met3", name, x, y_top - 0.6)

    riser("VBP", x_vbp, y_vbp)
    riser("IB", a_units[len(a_units) // 2].x + pitch / 2, y_ib)

    # GND also takes the dummies of the floor from a track over its top
    y_top_gnd = axis + ring + 0.8
    for pad in (top[0], top[-1]):
        x, y = centre(pad)
        stub(cell, x, y, y_top_gnd)
    x_pdb = msw.x + s1 + 1.0
    x_gnd = x_pdb + 4.5
    wire(cell, "met2", centre(top[0])[0], y_top_gnd, x_gnd, y_top_gnd)
    via(cell, x_gnd, y_top_gnd, "met2", "met3")
    riser("GND", x_gnd, y_gnd, 3.2)

    # PDB from the switch gate, out past its ring on met1
    bar = msw.gates[-1]
    y_pdb = centre(bar)[1]
    wire(cell, "met1", centre(bar)[0], y_pdb, x_pdb, y_pdb)
    via(cell, x_pdb, y_pdb, "met1", "met3")
    wire(cell, "met3", x_pdb, y_pdb, x_pdb, y_top - 0.6, 0.6)
    rect(cell, "met3", x_pdb - 0.6, y_top - 1.2, x_pdb + 0.6, y_top)
    label(cell, "met3", "PDB", x_pdb, y_top - 0.6)
    return cell


if __name__ == "__main__":
    write(otabias(sizes()))
