"""pnp array layout"""

import gdstk

from draw import KIT, pin, rect, via, wire, write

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

    # Bring EA from Q1 out to the left on met3
    middle = Q1[0] * PITCH + CENTRE
    via(cell, middle, middle, "met1", "met3", 2)
    wire(cell, "met3", 0, middle, middle, middle, 1.0)

    # Strap GND along the bottom collector ring
    rect(cell, "met1", 0.2, 0.19, size - 0.2, 0.56)
    for k in range(int((size - 1.0) / 0.5)):
        x = 0.5 + k * 0.5
        rect(cell, "li", x, 0.29, x + 0.17, 0.46, 44)

    # Bring the ports up to pads on the top edge, on met4 over the array
    edge = size + 2.0
    pin(cell, "EA", 2.0, edge, start=(2.0, middle), lower="met3")
    pin(cell, "GND", size - 6.0, edge, start=(size - 6.0, 0.375), lower="met1", width=3.0)
    pin(cell, "EB", size - 1.0, edge, start=(size - 1.0, 2 * PITCH + CENTRE), lower="met2")
    return cell


if __name__ == "__main__":
    write(qarray())
