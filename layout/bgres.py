"""Core resistor layout"""

import math

import gdstk

from draw import end_pads, generate, label, place, rect, sizes, top_plate, via, wire, write

PITCH = 0.8
GAP = 0.4
# Strip roles left to right: D dummy, a R2a, b R2b, 1 R1
LEFT = "Dababababab"
CENTRE = "D1D"
RIGHT = LEFT[::-1]


def tie(cell, pad, ring_y):
    """Short one end of a strip to its guard ring on li, for dummies and ground ends."""
    x0, y0, x1, y1 = pad
    inner = (y0 + y1) / 2
    rect(cell, "li", x0 + 0.02, inner, x1 - 0.02, ring_y)


def bgres(param):
    devices = {
        "r2": ("res_high_po_0p69", dict(l=param["l_r2"], nx=len(LEFT))),
        "r1": ("res_high_po_0p69", dict(l=param["l_r1"], nx=len(CENTRE))),
        "ca": ("cap_mim_m3_1", dict(w=param["w_ca"], l=param["w_ca"])),
    }
    cells = generate(devices, "bgres")
    print("placing and wiring bgres")
    cell = gdstk.Cell("bgres")

    # Place the row: R2 units, R1 between its own dummies, R2 units
    half = cells["r2"].bounding_box()[1][1]
    ring_top = half - 0.13
    ring_low = {"r2": ring_top, "r1": cells["r1"].bounding_box()[1][1] - 0.13}
    strips = []
    left = 0.0
    for name, roles in (("r2", LEFT), ("r1", CENTRE), ("r2", RIGHT)):
        (x0, _), (x1, y1) = cells[name].bounding_box()
        reference = place(cell, cells[name], left, y1)
        top, bottom = end_pads(reference)
        for role, upper, lower in zip(roles, top, bottom):
            strips.append(dict(role=role, top=upper, bottom=lower, ring=ring_low[name],
                               x=(upper[0] + upper[2]) / 2))
        left += x1 - x0 + GAP
    right = left - GAP

    # Tie the dummies to the rings at both ends
    for strip in strips:
        if strip["role"] == "D":
            tie(cell, strip["top"], strip["ring"])
            tie(cell, strip["bottom"], -strip["ring"])

    # Tracks above and below the row
    y_a, y_b, y_pin_b, y_pin_a, y_gnd = (ring_top + PITCH * (k + 1) for k in range(5))
    y_top = y_gnd + 2.4
    low_a, low_b, y_eb = (-ring_top - PITCH * (k + 1) for k in range(3))

    def stub(strip, end, y):
        pad = strip[end]
        x = strip["x"]
        wire(cell, "met1", x, (pad[1] + pad[3]) / 2, x, y)
        via(cell, x, y, "met1", "met2")

    def join(first, second, end, y):
        stub(first, end, y)
        stub(second, end, y)
        wire(cell, "met2", first["x"], y, second["x"], y)

    # Chain each R2 string from its port, turning at the bottom and top in turn
    for role, top_track, bottom_track in (("a", y_a, low_a), ("b", y_b, low_b)):
        units = [strip for strip in strips if strip["role"] == role]
        for k in range(len(units) - 1):
            if k % 2 == 0:
                join(units[k], units[k + 1], "bottom", bottom_track)
            else:
                join(units[k], units[k + 1], "top", top_track)
        tie(cell, units[-1]["top"], units[-1]["ring"])
    first_a = next(strip for strip in strips if strip["role"] == "a")
    first_b = next(strip for strip in strips if strip["role"] == "b")
    r1 = next(strip for strip in strips if strip["role"] == "1")

    # Join B from the first R2b unit to the top of R1
    join(first_b, r1, "top", y_pin_b)

    # Bring EB from the foot of R1 up the centre to its pin
    stub(r1, "bottom", y_eb)
    via(cell, r1["x"], y_eb, "met2", "met3")
    wire(cell, "met3", r1["x"], y_eb, r1["x"], y_top - 0.6)
    rect(cell, "met3", r1["x"] - 0.6, y_top - 1.2, r1["x"] + 0.6, y_top)
    label(cell, "met3", "EB", r1["x"], y_top - 0.6)

    # B pin halfway along its track
    x_b = (first_b["x"] + r1["x"]) / 2
    via(cell, x_b, y_pin_b, "met2", "met3")
    wire(cell, "met3", x_b, y_pin_b, x_b, y_top - 0.6)
    rect(cell, "met3", x_b - 0.6, y_top - 1.2, x_b + 0.6, y_top)
    label(cell, "met3", "B", x_b, y_top - 0.6)

    # Place CA left of the row, its top plate facing the tracks
    # Turned by -90 degrees, the plate's free edge points up and the bottom-plate contact strip down.
    ca = place(cell, cells["ca"], -3.0 - 2 * cells["ca"].bounding_box()[1][1], ring_top, rotation=-math.pi / 2)
    (c0, c1), (c2, c3) = ca.bounding_box()
    plate = top_plate(ca)

    # Join A from the first R2a unit to the top plate by a short met4 tab
    x_a = plate[0] + 1.0
    stub(first_a, "top", y_pin_a)
    wire(cell, "met2", x_a, y_pin_a, first_a["x"], y_pin_a)
    wire(cell, "met4", x_a, plate[3] - 0.5, x_a, y_pin_a, 0.8)
    via(cell, x_a, y_pin_a, "met2", "met4")
    wire(cell, "met3", x_a, y_pin_a, x_a, y_top - 0.6)
    rect(cell, "met3", x_a - 0.6, y_top - 1.2, x_a + 0.6, y_top)
    label(cell, "met3", "A", x_a, y_top - 0.6)

    # GND from the bottom plate up to a wide pin, and across to the dummies
    rect(cell, "met3", c2 - 3.2, c3 - 1.0, c2, y_top)
    label(cell, "met3", "GND", c2 - 1.6, y_top - 0.6)
    via(cell, c2 - 1.6, y_gnd, "met2", "met3")
    ends = [strip for strip in strips if strip["role"] == "D"]
    for strip in ends:
        stub(strip, "top", y_gnd)
    wire(cell, "met2", c2 - 1.6, y_gnd, ends[-1]["x"], y_gnd)
    print(f"bgres: {right - c0:.2f} x {y_top - min(c1, y_eb - 0.5):.2f} um")
    return cell


if __name__ == "__main__":
    write(bgres(sizes()))
