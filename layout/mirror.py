"""Current mirror layout"""

import gdstk

from draw import Placed, gates, generate, label, rect, sizes, strap, via, wire, write

# Mirror row, left to right, with a dummy at each end. The full units form a common centroid about
# the two half units, and the switches and cascodes follow the same order.
ROW = ["D", "A1", "B1", "O1", "P", "T", "O2", "B2", "A2", "D"]
# Degeneration period, each half unit taking two places
PERIOD = ["A1", "B1", "O1", "P", "T", "T", "P", "O2", "B2", "A2"]
OUTPUT = {"A1": "A", "A2": "A", "B1": "B", "B2": "B", "O1": "TOP", "O2": "TOP", "P": "PROBE"}
HALF = {"P", "T"}
DEGENERATION = 4
REPLICA = 32
# Output buses under the cascodes, from the top. IB comes first, because MT's drain drops to it on met2.
BUSES = ["IB", "A", "B", "TOP", "PROBE"]
TRACK = 1.0


def mirror(param):
    ring = {"guard": 1, "viagl": 100, "viagr": 100}
    lvt, rvt = "pfet_01v8_lvt", "pfet_01v8"
    w_half = param["w_mir"] / 2
    # Every mirror finger is a half unit, so that the full and half units share rings at one height.
    # Every gate is contacted on one side only, on G's side for the mirrors to keep G's poly short, and
    # away from the drain's exit for the switches and cascodes.
    row_resistors = DEGENERATION * sum(2 if name in HALF else 1 for name in ROW if name != "D")
    devices = {
        "mir": (lvt, dict(w=w_half, l=param["l_mir"], nf=2, topc=0, **ring)),
        "mirh": (lvt, dict(w=w_half, l=param["l_mir"], nf=1, topc=0, **ring)),
        "cas": (lvt, dict(w=param["w_cas"] / 2, l=param["l_cas"], nf=2, botc=0, **ring)),
        "cash": (lvt, dict(w=param["w_cas"] / 2, l=param["l_cas"], nf=1, botc=0, **ring)),
        "sw": (rvt, dict(w=param["w_sw"] / 2, l=0.5, nf=2, topc=0, **ring)),
        "swh": (rvt, dict(w=param["w_sw"] / 2, l=0.5, nf=1, topc=0, **ring)),
        "swr": (rvt, dict(w=param["w_sw"] / 7, l=0.5, nf=1, topc=0, **ring)),
        "rep": (lvt, dict(w=param["w_rep"], l=param["l_mir"], nf=1, **ring)),
        "mrc": (lvt, dict(w=param["w_cas"] / 7, l=param["l_cas"], nf=1, botc=0, **ring)),
        "sink": ("nfet_01v8", dict(w=param["w_nb"], l=param["l_nb"], nf=1, **ring)),
        "mrd": ("nfet_01v8", dict(w=0.5, l=0.5, nf=1, **ring)),
        "mpd": (rvt, dict(w=1, l=0.5, nf=1, botc=0, **ring)),
        "res": ("res_high_po_0p69", dict(l=param["l_deg"], nx=row_resistors + REPLICA + 3, viagr=100)),
    }
    cells = generate(devices, "mirror")
    print("placing and wiring mirror")
    cell = gdstk.Cell("mirror")

    def box(name):
        (x0, y0), (x1, y1) = cells[name].bounding_box()
        return x0, y0, x1, y1

    def ring_half(name):
        return -Placed(gdstk.Cell("probe"), cells[name], 0, 0).rings[0]

    # Stack the rows from the pins up
    y_pad = 1.2
    y_bus = {name: 6.5 - k * TRACK for k, name in enumerate(BUSES)}
    y_cas = 7.5 - box("cas")[1]
    y_vcas = y_cas + box("cas")[3] + 0.5
    y_g = y_vcas + TRACK
    y_mir = y_g + 0.35 - box("mir")[1]
    y_pdbuf = y_mir + box("mir")[3] + 0.8
    y_sw = y_pdbuf + 0.8 - box("sw")[1]
    y_vdd = y_sw - 2.0
    y_track0 = y_sw + box("sw")[3] + 0.8

    # Place MPD at the left, beside the VDD spine, then the mirror row with shared rings
    spine = 3.0
    mpd = Placed(cell, cells["mpd"], spine + 1.5 - box("mpd")[0], y_mir)
    kinds = ["mirh" if name in HALF else "mir" for name in ROW]
    x = mpd.box[2] + 2.0 - box("mir")[0]
    mirrors = []
    for k, kind in enumerate(kinds):
        if k:
            x += ring_half(kinds[k - 1]) + ring_half(kind)
        mirrors.append(Placed(cell, cells[kind], x, y_mir))
    unit = {name: placed for name, placed in zip(ROW, mirrors) if name != "D"}
    dummies = [mirrors[0], mirrors[-1]]
    x_mid = (mirrors[0].x + mirrors[-1].x) / 2

    # Place the replica pair beside the right dummy, in its own well
    x = mirrors[-1].box[2] + 2.0 - box("rep")[0]
    mr1 = Placed(cell, cells["rep"], x, y_mir)
    mr2 = Placed(cell, cells["rep"], x + 2 * ring_half("rep"), y_mir)

    # Place each cascode under its mirror's drain, and MRC under MR2's drain
    cascodes = {}
    for name in OUTPUT:
        drain = unit[name].strips[1]
        cascodes[name] = Placed(cell, cells["cash" if name in HALF else "cas"], drain, y_cas)
    y_mrc = y_cas + box("cas")[3] - box("mrc")[3]
    mrc = Placed(cell, cells["mrc"], mr2.strips[1], y_mrc)

    # Place the sinks and MRD in a row at the foot of the replica, the sinks sharing a ring
    y_sink = 7.5 - box("sink")[1]
    x = mrc.box[2] + 2.0 - box("sink")[0]
    mrs1 = Placed(cell, cells["sink"], x, y_sink)
    mrs2 = Placed(cell, cells["sink"], x + 2 * ring_half("sink"), y_sink)
    mrd = Placed(cell, cells["mrd"], mrs2.box[2] + 2.0 - box("mrd")[0], y_sink)

    # Place the switches over their mirrors, and the replica switch over the right dummy
    switches = {}
    for name, placed in unit.items():
        kind = "swh" if name in HALF else "sw"
        switches[name] = Placed(cell, cells[kind], placed.x, y_sw)
    xsr = Placed(cell, cells["swr"], dummies[1].x, y_vdd)

    # Join the mirror gates on G, and bring in MPD's drain
    bars = [bar for placed in unit.values() for bar in placed.bottom]
    gates(cell, bars, y_g, extra=[mpd.strips[1]])
    drain = mpd.tall[2]
    rect(cell, "met1", drain[0], y_g, drain[2], drain[1] + 0.3)

    # Tie the dummies and MPD's source and well to VDD, out to the spine
    for placed in dummies:
        strips, bar = placed.tall[1:-1], placed.bottom[0]
        rect(cell, "met1", strips[0][0], bar[1], strips[-1][2], strips[0][1] + 0.3)
    strap(cell, y_mir - 0.4, sorted({*mpd.rings, mpd.strips[0], *dummies[0].rings, *dummies[0].strips}), extra=[spine / 2])
    strap(cell, y_mir - 0.4, dummies[1].rings + dummies[1].strips)
    via(cell, spine / 2, y_mir - 0.4, "met2", "met3")

    # Strap each unit's sources, and drop its drain to the cascode source
    for name, placed in unit.items():
        strap(cell, y_mir + 0.4, placed.strips[::2])
        x_drain = placed.strips[1]
        via(cell, x_drain, y_mir - 0.4, "met1", "met2")
        if name in cascodes:
            wire(cell, "met2", x_drain, y_mir - 0.4, x_drain, y_cas + 6.0)

    # Strap each cascode's sources with its well, and join the gates on VCAS
    for name, placed in cascodes.items():
        strap(cell, y_cas + 6.0, sorted([*placed.rings, *placed.strips[::2]]))

    # Tie MRC's drain to its gate in one piece with the VCAS stub, which would leave a notch beside the bar
    drain, bar = mrc.tall[2], mrc.top[0]
    rect(cell, "met1", mrc.x - 0.15, drain[3] - 0.3, drain[2], bar[3])
    vcas_bars = [bar for placed in [*cascodes.values(), mrc] for bar in placed.top]
    gates(cell, vcas_bars + mr1.bottom + mr2.bottom, y_vcas)

    # Chain the replica pair from SR to CR, CR down to MRC's source and well
    strap(cell, y_mir, [mr1.strips[1], mr2.strips[0]])
    via(cell, mr2.strips[1], y_mir, "met1", "met2")
    wire(cell, "met2", mr2.strips[1], y_mir, mr2.strips[1], y_mrc + 0.5)
    strap(cell, y_mrc + 0.5, sorted([*mrc.rings, mrc.strips[0]]))

    # Join the sink and MRD drains to VCAS at MRC's drain
    y_collect = y_mrc - 1.5
    drains = [mrs1.strips[1], mrs2.strips[1], mrd.strips[1]]
    strap(cell, y_collect, [mrc.strips[1]], extra=drains)
    for x in drains:
        via(cell, x, y_sink, "met1", "met2")
        wire(cell, "met2", x, y_sink, x, y_collect)

    # Tie the NMOS sources to their rings, the rings together and out to the GND spine
    for placed in (mrs1, mrs2, mrd):
        strap(cell, y_sink, [placed.rings[0], placed.strips[0]])
    rect(cell, "met1", mrs2.rings[1], y_sink - 0.15, mrd.rings[0], y_sink + 0.15)

    # Join the switch sources and wells on VDD, and their gates on PDBUF
    sources = [x for placed in [*switches.values(), xsr] for x in placed.rings + placed.strips[::2]]
    x_jumper = mr2.rings[1]
    strap(cell, y_vdd, sorted(set(sources)), extra=[spine / 2, x_jumper])
    via(cell, spine / 2, y_vdd, "met2", "met3")
    bars = [bar for placed in [*switches.values(), xsr] for bar in placed.bottom]
    x_pdbuf = mrd.x
    gates(cell, bars, y_pdbuf, extra=[x_pdbuf])

    # Tie the replica pair's well up to the VDD strap
    strap(cell, y_mir + 0.6, [*mr1.rings, mr2.rings[1]])
    via(cell, x_jumper, y_mir + 0.6, "met2", "met3")
    via(cell, x_jumper, y_vdd, "met2", "met3")
    wire(cell, "met3", x_jumper, y_mir + 0.6, x_jumper, y_vdd)

    # Interleave the degeneration units in four periods of alternate sense, so that every unit's
    # resistors share one centroid, and chain the replica's beyond a dummy
    count = devices["res"][1]["nx"]
    order = ["D"] + [name for k in range(4) for name in (PERIOD if k % 2 == 0 else PERIOD[::-1])]
    order += ["D"] + ["R"] * REPLICA + ["D"]
    assert len(order) == count and all(order.count(name) == (8 if name in HALF else 4) for name in unit)
    groups = {name: [k for k, each in enumerate(order) if each == name] for name in [*unit, "R"]}

    # Centre the matched units over the mirror row
    res_probe = Placed(gdstk.Cell("probe"), cells["res"], 0, 0)
    pads = sorted(shape for shape in res_probe.tall if shape[3] - shape[1] < 5)
    pitch = pads[2][0] - pads[0][0]
    pad_x = [(k - (count - 1) / 2) * pitch for k in range(count)]
    x_res = x_mid - (pad_x[1] + pad_x[row_resistors]) / 2
    pad_x = [x_res + x for x in pad_x]

    # Chain each unit's resistors from left to right, joining top and bottom ends in turn, so that
    # both ends of a chain leave at the bottom for the switch drain and the mirror source
    joins = {"top": [], "bottom": []}
    for name, members in groups.items():
        for j in range(len(members) - 1):
            joins["top" if j % 2 == 0 else "bottom"].append((members[j], members[j + 1], None))
        switch = xsr if name == "R" else switches[name]
        source = mr1.strips[0] if name == "R" else unit[name].strips[0]
        joins["bottom"].append((members[0], None, (switch.strips[1], switch.tall[2][3] - 0.3)))
        joins["bottom"].append((members[-1], None, (source, y_mir if name == "R" else y_mir + 0.4)))

    # Give each join that spans more than a neighbour its own track, reused along the channel
    def tracks(nets):
        last, chosen = [], {}
        for net in sorted(nets, key=lambda net: span(net)[0]):
            left, right = span(net)
            free = [k for k, end in enumerate(last) if end + TRACK < left]
            if not free:
                last.append(0)
                free = [len(last) - 1]
            last[free[0]] = right
            chosen[net] = free[0]
        return chosen, len(last)

    def span(net):
        first, second, device = net
        xs = [pad_x[first], pad_x[second] if second is not None else device[0]]
        return min(xs), max(xs)

    routed = {side: [net for net in nets if net[1] is None or net[1] - net[0] > 1] for side, nets in joins.items()}
    below, n_below = tracks(routed["bottom"])
    above, n_above = tracks(routed["top"])
    y_res = y_track0 + (n_below - 1) * TRACK + 1.0 - res_probe.box[1]
    res = Placed(cell, cells["res"], x_res, y_res)
    pads = sorted(shape for shape in res.tall if shape[3] - shape[1] < 5)
    ends = {"bottom": pads[0::2], "top": pads[1::2]}
    y_above = res.box[3] + 1.0

    # Join neighbours at their pads, and the rest through the channels
    risers = []
    for side, nets in joins.items():
        shapes = ends[side]
        for net in nets:
            first, second, device = net
            if net not in routed[side]:
                rect(cell, "met1", shapes[first][0], shapes[first][1], shapes[second][2], shapes[first][3])
                continue
            if side == "top":
                y = y_above + above[net] * TRACK
            else:
                y = y_track0 + below[net] * TRACK
            for pad in (first, second):
                if pad is None:
                    continue
                x_pad = (shapes[pad][0] + shapes[pad][2]) / 2
                edge = shapes[pad][1] + 0.3 if side == "bottom" else shapes[pad][3] - 0.3
                wire(cell, "met1", x_pad, y, x_pad, edge)
                via(cell, x_pad, y, "met1", "met2")
            left, right = span(net)
            wire(cell, "met2", left, y, right, y)
            if device:
                x_device, y_device = device
                via(cell, x_device, y, "met2", "met3")
                via(cell, x_device, y_device, "met1", "met3")
                wire(cell, "met3", x_device, y_device, x_device, y)
                risers.append(x_device)
    risers.sort()
    assert min(b - a for a, b in zip(risers, risers[1:])) > 0.8, "met3 risers too close"

    # Tie both ends of each dummy resistor to the ring through li
    for k, name in enumerate(order):
        if name == "D":
            centre = (ends["bottom"][k][0] + ends["bottom"][k][2]) / 2
            rect(cell, "li", centre - 0.345, res.box[1] + 0.125, centre + 0.345, ends["bottom"][k][3])
            rect(cell, "li", centre - 0.345, ends["top"][k][1], centre + 0.345, res.box[3] - 0.125)

    # Run the cascode drains and MT's drain down to their buses, and the sink gates to IB
    for name, placed in cascodes.items():
        x = placed.strips[1]
        y = y_bus[OUTPUT[name]]
        wire(cell, "met1", x, y, x, placed.tall[2][1] + 0.3)
        via(cell, x, y, "met1", "met2")
    x_ib = unit["T"].strips[1]
    via(cell, x_ib, y_mir - 0.4, "met1", "met2")
    wire(cell, "met2", x_ib, y_mir - 0.4, x_ib, y_bus["IB"])
    sink_gates = [(bar[0] + bar[2]) / 2 for placed in (mrs1, mrs2) for bar in placed.bottom]
    for x in sink_gates:
        wire(cell, "met1", x, y_bus["IB"], x, y_sink - 0.6)
        via(cell, x, y_bus["IB"], "met1", "met2")

    # Place the pins on the bottom edge, the outputs under the centre of the row and G in the middle
    # of the edge, where it leaves the gate line straight down
    right = max(res.box[2], mrd.box[2]) + 1.5
    x_g = (right + spine) / 2
    x_centre = unit["T"].x - 0.6
    pins = {"PDB": mpd.x, "G": x_g, "PROBE": x_centre + 3.4, "IB": x_centre + 6.6, "PDBUF": x_pdbuf}
    for k, name in enumerate(["TOP", "B", "A"]):
        pins[name] = x_centre - 3.4 * k
    for name in BUSES:
        riser = [x_ib] if name == "IB" else [cascodes[unit_name].strips[1] for unit_name, net in OUTPUT.items() if net == name]
        xs = riser + (sink_gates if name == "IB" else [])
        wire(cell, "met2", min(*xs, pins[name]), y_bus[name], max(*xs, pins[name]), y_bus[name])
        via(cell, pins[name], y_bus[name], "met2", "met3")
        wire(cell, "met3", pins[name], 0.6, pins[name], y_bus[name], 0.6)
    via(cell, x_g, y_g, "met1", "met3")
    wire(cell, "met3", x_g, 0.6, x_g, y_g, 0.6)
    bar = mpd.top[0]
    via(cell, mpd.x, (bar[1] + bar[3]) / 2, "met1", "met3")
    wire(cell, "met3", mpd.x, 0.6, mpd.x, (bar[1] + bar[3]) / 2, 0.6)
    bar = mrd.bottom[0]
    wire(cell, "met1", x_pdbuf, bar[1], x_pdbuf, y_sink - 1.6)
    via(cell, x_pdbuf, y_sink - 1.6, "met1", "met3")
    via(cell, x_pdbuf, y_pdbuf, "met1", "met3")
    wire(cell, "met3", x_pdbuf, 0.6, x_pdbuf, y_pdbuf, 0.6)
    for name, x in pins.items():
        rect(cell, "met3", x - 0.6, 0, x + 0.6, y_pad)
        label(cell, "met3", name, x, y_pad / 2)

    # Run the supply spines up the edges, GND to the NMOS rings and the resistor ring
    rect(cell, "met3", 0, 0, spine, y_vdd + 1.0)
    label(cell, "met3", "VDD", spine / 2, y_pad / 2)
    rect(cell, "met3", right, 0, right + spine, res.y + 1.0)
    label(cell, "met3", "GND", right + spine / 2, y_pad / 2)
    rect(cell, "met1", mrd.rings[1], y_sink - 0.15, right + spine / 2, y_sink + 0.15)
    via(cell, right + spine / 2, y_sink, "met1", "met3", 2)
    side = max(res.tall, key=lambda shape: shape[3] - shape[1])
    rect(cell, "met1", side[0], res.y - 0.5, right + spine / 2, res.y + 0.5)
    via(cell, right + spine / 2, res.y, "met1", "met3", 2)

    # Keep the pads 2 um apart along the edge
    edges = sorted([(x - 0.6, x + 0.6) for x in pins.values()] + [(0, spine), (right, right + spine)])
    for (_, end), (start, _) in zip(edges, edges[1:]):
        assert start - end >= 2.0, f"pads {end:.2f} and {start:.2f} too close"
    return cell


if __name__ == "__main__":
    write(mirror(sizes()))
