"""Start-up and power-down layout"""

import math

import gdstk

from draw import LAYER, centre, generate, label, place, rect, sizes, stub, top_plate, via, wire, write

PITCH = 0.8
GAP = 1.6
GATE_NETS = ["PD", "PDB", "VBP", "PDBUF", "A", "PROBE", "K", "IB", "GND"]
DIFF_NETS = ["PDB", "PDBUF", "CC", "CT", "K", "B", "G", "VBP", "VDD", "GND"]
PINS = ["PD", "PDB", "A", "IB", "PROBE", "B", "G", "VBP", "VDD", "GND", "PDBUF"]


def transistors(param):
    """Name: (kind, width, length, gate, drain, source, body), left to right."""
    w_c0 = param["w_pb"] / 2
    return {
        "mi1": ("pfet_01v8", 1, 2, "PD", "PDB", "VDD", "source"),
        "mi2": ("nfet_01v8", 0.5, 2, "PD", "PDB", "GND", "source"),
        "mi3": ("pfet_01v8", 4, 0.5, "PDB", "PDBUF", "VDD", "source"),
        "mi4": ("nfet_01v8", 4, 0.5, "PDB", "PDBUF", "GND", "source"),
        "mc0": ("pfet_01v8_lvt", w_c0, param["l_pb"], "VBP", "CC", "VDD", "source"),
        "mcs": ("pfet_01v8", 2, 0.5, "PDBUF", "CT", "CC", "VDD"),
        "mc1": ("pfet_01v8", 4, 1, "A", "GND", "CT", "source"),
        "mc2": ("pfet_01v8", 8, 1, "PROBE", "K", "CT", "source"),
        "mkk": ("nfet_01v8", 0.5, 0.5, "PD", "K", "GND", "source"),
        "mkb": ("nfet_01v8", 0.42, 8, "IB", "K", "GND", "source"),
        "mk1": ("nfet_01v8", 0.5, 1, "K", "K", "GND", "source"),
        "mk2": ("nfet_01v8", 1, 1, "K", "B", "GND", "source"),
        "mk3": ("nfet_01v8", 7.5, 1, "K", "G", "GND", "source"),
        "mk4": ("nfet_01v8", 1, 1, "K", "VBP", "GND", "source"),
    }


def shapes(reference, layer, datatype=20):
    return sorted(tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner)
                  for polygon in reference.get_polygons(layer=layer, datatype=datatype))


def startup(param):
    devices = {name: (kind, dict(w=w, l=l, nf=1, botc=0, full_metal=0))
               for name, (kind, w, l, *_) in transistors(param).items()}
    units = 16
    devices["rr"] = ("res_high_po_0p35", dict(l=param["l_rep"], nx=units + 2))
    devices["ck"] = ("cap_mim_m3_1", dict(w=param["w_ck"], l=param["w_ck"]))
    cells = generate(devices, "startup")
    print("placing and wiring startup")
    cell = gdstk.Cell("startup")

    top_track = {net: PITCH * (k + 1) for k, net in enumerate(GATE_NETS)}
    y_top = top_track[GATE_NETS[-1]] + 2.4
    low = {}

    # Place the transistors in one row, tops aligned under the gate tracks
    left = 0.0
    ends = {}
    pins = []
    for name, (kind, w, l, gate, drain, source, body) in transistors(param).items():
        reference = place(cell, cells[name], left, 0)
        (x0, y0), (x1, _) = reference.bounding_box()
        left = x1 + GAP
        met1 = shapes(reference, LAYER["met1"])
        strips = sorted(shape for shape in met1 if shape[3] - shape[1] > shape[2] - shape[0])
        bar = [shape for shape in met1 if shape[3] - shape[1] <= shape[2] - shape[0]][0]
        taps = shapes(reference, 65, 44)
        ring_left = taps[0][0] + 0.085
        pins.append((gate, centre(bar)[0], bar[3], "gate"))
        pins.append((source, centre(strips[0])[0], strips[0][1], "diff"))
        pins.append((drain, centre(strips[-1])[0], strips[-1][1], "diff"))
        y_source = centre(strips[0])[1]
        if body == "source":
            rect(cell, "li", ring_left, y_source - 0.3, centre(strips[0])[0], y_source + 0.3)
        else:
            # The well of MCS takes VDD on li from the ring of MC0 on its left, since its own
            # source and drain leave no room for a met1 stub.
            rect(cell, "li", ring_right, y_source - 0.15, ring_left, y_source + 0.15)
        ring_right = taps[-1][2] - 0.085
        ends[name] = (x0, x1)
        low[name] = y0
    row_right = left - GAP
    bottom = min(low.values())
    low_track = {net: bottom - PITCH * (k + 1) for k, net in enumerate(DIFF_NETS)}

    # Replica resistor right of the row, PROBE at the first unit and GND at the last
    rr = place(cell, cells["rr"], row_right + 2.0, 0)
    axis = rr.origin[1]
    ring = cells["rr"].bounding_box()[1][1] - 0.13
    pads = {True: [], False: []}
    for shape in shapes(rr, LAYER["met1"]):
        pads[shape[1] > axis].append(shape)
    upper, lower = sorted(pads[True]), sorted(pads[False])
    for pad in (upper[0], lower[0], upper[-1], lower[-1], upper[units]):
        inner = centre(pad)[1]
        outer = axis + (ring if pad[1] > axis else -ring)
        rect(cell, "li", pad[0] + 0.02, inner, pad[2] - 0.02, outer)
    for k in range(1, units):
        pad = lower if k % 2 else upper
        rect(cell, "met1", pad[k][0], pad[k][1], pad[k + 1][2], pad[k][3])
    pins.append(("PROBE", centre(upper[1])[0], centre(upper[1])[1], "gate"))
    pins.append(("GND", centre(upper[0])[0], centre(upper[0])[1], "gate"))
    pins.append(("GND", centre(upper[-1])[0], centre(upper[-1])[1], "gate"))

    # Stubs to the tracks, and the tracks
    spans = {}
    for net, x, y, side in pins:
        track = top_track[net] if side == "gate" else low_track[net]
        stub(cell, x, y, track)
        spans.setdefault((net, side), []).append(x)

    # Kick capacitor right of the replica, top plate up towards VBP
    (_, _), (r1, _) = rr.bounding_box()
    ck = place(cell, cells["ck"], r1 + 2.0, -0.6, rotation=-math.pi / 2)
    (c0, c1), (c2, c3) = ck.bounding_box()
    plate = top_plate(ck)
    x_tab = plate[0] + 1.0
    wire(cell, "met4", x_tab, plate[3] - 0.5, x_tab, top_track["VBP"], 0.8)
    via(cell, x_tab, top_track["VBP"], "met2", "met4")
    spans[("VBP", "gate")].append(x_tab)

    # Bottom plate up to the PDBUF gate track
    x_plate = c2 - 1.0
    wire(cell, "met3", x_plate, c3 - 1.0, x_plate, top_track["PDBUF"], 0.8)
    via(cell, x_plate, top_track["PDBUF"], "met2", "met3")
    spans[("PDBUF", "gate")].append(x_plate)

    # Pins along the top edge, each on a met3 riser from its tracks
    x_pin = 1.0
    risers = {}
    for net in PINS:
        width = 3.2 if net in ("VDD", "GND") else 1.2
        x = x_pin + width / 2
        x_pin += width + 2.4
        risers[net] = x
        rect(cell, "met3", x - width / 2, y_top - 1.2, x + width / 2, y_top)
        label(cell, "met3", net, x, y_top - 0.6)
    risers["K"] = x_pin + 0.6

    # Tracks out to the risers
    for (net, side), xs in spans.items():
        y = top_track[net] if side == "gate" else low_track[net]
        x = risers.get(net)
        if x is None:
            wire(cell, "met2", min(xs), y, max(xs), y)
            continue
        wire(cell, "met2", min(xs + [x]), y, max(xs + [x]), y)
        via(cell, x, y, "met2", "met3")
    for net, x in risers.items():
        ys = [top_track[net] if side == "gate" else low_track[net] for (name, side) in spans if name == net]
        wire(cell, "met3", x, min(ys), x, max(ys + [y_top - 0.6]) if net != "K" else max(ys), 0.6)
    return cell


if __name__ == "__main__":
    write(startup(sizes()))
