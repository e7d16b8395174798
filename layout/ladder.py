"""Trim ladder layout"""

import re

import gdstk

from draw import ROOT, Placed, centre, generate, label, rect, via, wire, write

BITS = 5
TAPS = 2**BITS
SEGMENTS = TAPS - 1
NWELL = (64, 20)
TRACK = 0.8
LANE = 1.0
# Level of each slot in the second row, levels 2 to 5 laid out in the order of a tree walk
LEVEL = {2 * j: 2 for j in range(16)} | {4 * m + 1: 3 for m in range(8)} | {8 * n + 3: 4 for n in range(4)} | {7: 5, 23: 5}


def string_units():
    """Unit length and count of bottom pieces, read from the generated netlist."""
    text = (ROOT / "netlist/ladder.spice").read_text()
    lengths = set(re.findall(r"sky130_fd_pr__res_high_po_2p85 l=([\d.]+)", text))
    pieces = len(re.findall(r"^Xbottom\d+ ", text, re.M))
    assert len(lengths) == 1, "the ladder units differ in length"
    return float(lengths.pop()), pieces


def nwell(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=NWELL[0], datatype=NWELL[1]))


def heads(array, origin):
    """Head pads of the array by (column, row, end), counted from the first active unit, end 1 at the top."""
    found = []
    for polygon in array.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (68, 20) and 2.0 < c - a < 3.0 and 1.5 < d - b < 2.5:
            found.append((a + origin[0], b + origin[1], c + origin[0], d + origin[1]))
    xs = sorted({round(centre(pad)[0], 3) for pad in found})
    ys = sorted({round(centre(pad)[1], 3) for pad in found})
    return {(xs.index(round(centre(pad)[0], 3)) - 1, ys.index(round(centre(pad)[1], 3)) // 2 - 1,
             ys.index(round(centre(pad)[1], 3)) % 2): pad for pad in found}


def chain(rows, pieces):
    """Units from GND to TOP as (column, row), a serpentine with the spare slots at the start of row 0."""
    spare = (rows - 1) * SEGMENTS - pieces
    order = [(column, 0) for column in range(spare, SEGMENTS)]
    for row in range(1, rows):
        columns = range(SEGMENTS) if row % 2 == 0 else reversed(range(SEGMENTS))
        order += [(column, row) for column in columns]
    return spare, order


def gate_signals(level, side):
    bit = level - 1
    on, off = (f"T{bit}", f"T{bit}_b") if side else (f"T{bit}_b", f"T{bit}")
    return on, off


def ladder():
    length, pieces = string_units()
    rows = 1 + -(-pieces // SEGMENTS)
    ring = {"guard": 1, "viagl": 100, "viagr": 100}
    devices = {
        "string": ("res_high_po_2p85", dict(l=length, nx=SEGMENTS + 2, m=rows + 2, viagl=100, viagr=100)),
        "switch_n": ("nfet_01v8", dict(w=1, l=0.15, nf=1, topc=0, **ring)),
        "switch_p": ("pfet_01v8", dict(w=1, l=0.15, nf=1, botc=0, **ring)),
        "inverter_n": ("nfet_01v8", dict(w=1, l=2, nf=1, botc=0, **ring)),
        "inverter_p": ("pfet_01v8", dict(w=2, l=2, nf=1, topc=0, **ring)),
        "clamp": ("nfet_01v8", dict(w=8, l=1, nf=1, **ring)),
    }
    cells = generate(devices, "ladder")
    print("placing and wiring ladder")
    cell = gdstk.Cell("ladder")

    # Place the array with column 0 at x = 0 and its foot at y = 0
    array = cells["string"]
    probe = heads(array, (0, 0))
    (_, y0), _ = array.bounding_box()
    origin = (-centre(probe[0, 0, 0])[0], -y0)
    cell.add(gdstk.Reference(array, origin))
    pads = heads(array, origin)
    pitch = centre(pads[1, 0, 0])[0] - centre(pads[0, 0, 0])[0]
    metal = [polygon.bounding_box() for polygon in array.polygons if (polygon.layer, polygon.datatype) == (68, 20)]
    left = min(box[0][0] for box in metal) + origin[0]
    right = max(box[1][0] for box in metal) + origin[0]
    bottom = min(box[0][1] for box in metal) + origin[1]
    top = max(box[1][1] for box in metal) + origin[1]

    # Short the dummy frame and the spare slots to the guard ring
    rect(cell, "met1", left, bottom, right, pads[0, -1, 1][3])
    rect(cell, "met1", left, pads[0, rows, 0][1], right, top)
    rect(cell, "met1", left, bottom, pads[-1, 0, 0][2], top)
    rect(cell, "met1", pads[SEGMENTS, 0, 0][0], bottom, right, top)
    spare, order = chain(rows, pieces)
    assert len(order) == pieces + SEGMENTS and (SEGMENTS - spare) % 2 == 1
    if spare:
        rect(cell, "met1", left, pads[0, 0, 0][1], pads[spare - 1, 0, 1][2], pads[0, 0, 1][3])
    rect(cell, "met1", pads[spare - 1, 0, 0][0], pads[spare, 0, 0][1], pads[spare, 0, 0][2], pads[spare, 0, 0][3])

    # Chain the units, each junction on the exit end of the unit below it
    entry, exits = 0, []
    for index, (column, row) in enumerate(order):
        exit_end = 1 - entry
        exits.append(pads[column, row, exit_end])
        if index + 1 == len(order):
            break
        following = order[index + 1]
        here = pads[column, row, exit_end]
        if following[1] == row:
            there = pads[following[0], row, exit_end]
            rect(cell, "met1", min(here[0], there[0]), here[1], max(here[2], there[2]), here[3])
            entry = exit_end
        else:
            assert exit_end == 1
            there = pads[following[0], following[1], 0]
            rect(cell, "met1", here[0], here[1], here[2], there[3])
            entry = 0
    tap_pads = exits[pieces - 1:]

    # Find the tap points, the inner ones midway between two columns
    def slot_x(slot):
        return (SEGMENTS - 0.5 - slot) * pitch

    taps = []
    for index, pad in enumerate(tap_pads):
        x, y = centre(pad)
        if 0 < index < SEGMENTS:
            x = (x + centre(tap_pads[index + 1])[0]) / 2
            assert abs(x - slot_x(index)) < 0.01
        taps.append((x, y))

    # Measure the devices on a probe
    probe_cell = gdstk.Cell("probe")
    shapes = {name: Placed(probe_cell, cells[name], 0, 0) for name in ("switch_n", "inverter_n")}
    input_offset = centre(shapes["switch_n"].tall[1])[0]

    def box_of(name):
        (x0, y0), (x1, y1) = cells[name].bounding_box()
        return x0, y0, x1, y1

    # Stack the tree rows: gate tracks, nfets, lanes, pfets, gate tracks
    signals_a = ["T0", "T0_b"]
    signals_b = [name for bit in range(1, BITS) for name in (f"T{bit}", f"T{bit}_b")]

    def tree_row(base, signals, lanes, slots):
        n_tracks = {name: base + k * TRACK for k, name in enumerate(signals)}
        y_n = base + (len(signals) - 1) * TRACK + 0.8 - box_of("switch_n")[1]
        lane_y = [y_n + 2.0 + k * LANE for k in range(lanes)]
        y_p = lane_y[-1] + 1.8
        p_tracks = {name: y_p + box_of("switch_p")[3] + 0.8 + k * TRACK for k, name in enumerate(signals)}
        placed = {}
        for slot in slots:
            x = slot_x(slot) - input_offset
            n = Placed(cell, cells["switch_n"], x, y_n)
            p = Placed(cell, cells["switch_p"], x, y_p)
            for strip_n, strip_p in zip(n.tall[1:-1], p.tall[1:-1]):
                rect(cell, "met1", strip_n[0], strip_n[1], strip_n[2], strip_p[3])
            placed[slot] = (n, p)
        (x0, _, x1, _) = box_of("switch_p")
        nwell(cell, min(p.x for _, p in placed.values()) + x0, y_p + box_of("switch_p")[1],
              max(p.x for _, p in placed.values()) + x1, y_p + box_of("switch_p")[3])
        return dict(n_tracks=n_tracks, p_tracks=p_tracks, y_n=y_n, y_p=y_p, lanes=lane_y, placed=placed,
                    top=max(p_tracks.values()))

    row_a = tree_row(top + 1.5, signals_a, 1, range(TAPS))
    row_b = tree_row(row_a["top"] + 1.2, signals_b, 4, sorted(LEVEL))

    # Bring every tap up to its first-level input
    for slot, (x, y) in enumerate(taps):
        n, _ = row_a["placed"][slot]
        target = centre(n.tall[1])
        if abs(x - target[0]) > 0.01:
            via(cell, x, y, "met1", "met2")
            wire(cell, "met2", x, y, target[0], y)
            via(cell, target[0], y, "met2", "met3")
        else:
            via(cell, x, y, "met1", "met3")
        wire(cell, "met3", target[0], y, target[0], target[1])
        via(cell, *target, "met1", "met3")

    # Join each first-level pair on a lane and rise to its second-level input
    lane = row_a["lanes"][0]
    for j in range(TAPS // 2):
        outputs = [centre(row_a["placed"][slot][0].tall[2])[0] for slot in (2 * j, 2 * j + 1)]
        for x in outputs:
            via(cell, x, lane, "met1", "met3")
        n, _ = row_b["placed"][2 * j]
        target = centre(n.tall[1])
        wire(cell, "met3", min(*outputs, target[0]), lane, max(*outputs, target[0]), lane)
        wire(cell, "met3", target[0], lane, target[0], target[1])
        via(cell, *target, "met1", "met3")

    # Join levels 2 to 5 on the lanes of the second row, lane k carrying the outputs of level k + 2
    segments = {}
    for slot, level in LEVEL.items():
        n, _ = row_b["placed"][slot]
        child = (slot - (2 ** (level - 2) - 1)) // 2 ** (level - 1)
        if level > 2:
            segments.setdefault((level - 3, child), []).append(centre(n.tall[1])[0])
        segments.setdefault((level - 2, child // 2), []).append(centre(n.tall[2])[0])
    for (lane_index, _), xs in segments.items():
        y = row_b["lanes"][lane_index]
        for x in xs:
            via(cell, x, y, "met1", "met3")
        if lane_index < 3:
            wire(cell, "met3", min(xs), y, max(xs), y)
    vref_lane = row_b["lanes"][3]
    vref_xs = segments[3, 0]

    # Wire the gates to their tracks
    for row in (row_a, row_b):
        for slot, (n, p) in row["placed"].items():
            level = 1 if row is row_a else LEVEL[slot]
            child = slot if level == 1 else (slot - (2 ** (level - 2) - 1)) // 2 ** (level - 1)
            n_gate, p_gate = gate_signals(level, child % 2)
            bar_n, bar_p = n.bottom[0], p.top[0]
            ends = row.setdefault("ends", {})
            x = centre(bar_n)[0]
            ends[n_gate, "n"] = max(ends.get((n_gate, "n"), x), x)
            ends[p_gate, "p"] = max(ends.get((p_gate, "p"), x), x)
            rect(cell, "met1", bar_n[0], row["n_tracks"][n_gate], bar_n[2], bar_n[3])
            via(cell, x, row["n_tracks"][n_gate], "met1", "met2")
            rect(cell, "met1", bar_p[0], bar_p[1], bar_p[2], row["p_tracks"][p_gate])
            via(cell, x, row["p_tracks"][p_gate], "met1", "met2")

    # Place the inverters beside the tree, above the bit trunks
    inverter_pitch = -2 * centre(shapes["inverter_n"].tall[0])[0]
    drain_offset = centre(shapes["inverter_n"].tall[2])[0]
    first = slot_x(TAPS - 1) - 1.3 - drain_offset
    y_in = row_b["top"] + 1.0 - box_of("inverter_n")[1]
    y_ip = y_in + box_of("inverter_n")[3] + 1.6 - box_of("inverter_p")[1]
    trunks, inverters = {}, []
    for bit in range(BITS):
        x = first - bit * inverter_pitch
        n = Placed(cell, cells["inverter_n"], x, y_in)
        p = Placed(cell, cells["inverter_p"], x, y_ip)
        inverters.append((n, p))
        bar_n, bar_p = n.top[0], p.bottom[0]
        rect(cell, "met1", x - 0.15, bar_n[1], x + 0.15, bar_p[3])
        gate_y = (bar_n[3] + bar_p[1]) / 2
        via(cell, x, gate_y, "met1", "met3")
        drain_n, drain_p = centre(n.tall[2]), centre(p.tall[2])
        via(cell, *drain_n, "met1", "met2")
        via(cell, *drain_p, "met1", "met2")
        wire(cell, "met2", drain_n[0], drain_n[1], drain_p[0], drain_p[1])
        via(cell, drain_n[0], gate_y, "met2", "met3")
        trunks[f"T{bit}"] = (x, gate_y)
        trunks[f"T{bit}_b"] = (drain_n[0], gate_y)
        # Tie each source to its guard ring
        for unit in (n, p):
            source, guard = unit.tall[1], unit.tall[0]
            middle = centre(source)[1]
            rect(cell, "met1", guard[0], middle - 0.2, source[2], middle + 0.2)

    # Run the bit trunks down to their gate tracks
    for name, (x, y) in trunks.items():
        row = row_a if name.startswith("T0") else row_b
        lowest = row["n_tracks"][name]
        wire(cell, "met3", x, lowest, x, y)
        for track_row in (row_a, row_b):
            for side in ("n", "p"):
                if (name, side) in track_row["ends"]:
                    track = track_row[f"{side}_tracks"][name]
                    wire(cell, "met2", x, track, track_row["ends"][name, side], track)
                    via(cell, x, track, "met2", "met3")

    # Place the clamp at the right end of the VREF lane
    clamp_x = right + 0.5 - box_of("clamp")[0]
    clamp = Placed(cell, cells["clamp"], clamp_x, vref_lane - 2.0)
    drain = centre(clamp.tall[2])
    via(cell, drain[0], vref_lane, "met1", "met3")
    wire(cell, "met3", min(vref_xs), vref_lane, drain[0], vref_lane)
    source, guard = clamp.tall[1], clamp.tall[0]
    rect(cell, "met1", guard[0], clamp.y - 0.5, source[2], clamp.y + 0.5)

    # Run PD from its trunk on the right to the clamp gate
    gnd_x = clamp.box[2] + 1.0
    vdd_x = gnd_x + 5.0
    pd_x = vdd_x + 5.5
    y_rail_gnd = inverters[0][0].tall[0][1] + 0.3
    y_rail_vdd = inverters[0][1].tall[0][3] - 0.3
    bar = clamp.bottom[0]
    gate = centre(bar)
    pd_y = clamp.box[1] - 0.6
    rect(cell, "met1", gate[0] - 0.15, pd_y, gate[0] + 0.15, bar[3])
    via(cell, gate[0], pd_y, "met1", "met2")
    wire(cell, "met2", gate[0], pd_y, pd_x, pd_y)
    via(cell, pd_x, pd_y, "met2", "met3")

    # Strap the rings of each row to GND and VDD
    for row in (row_a, row_b):
        for level_y, net, side, extra in ((row["y_n"] + 0.9, "gnd", 0, [clamp] if row is row_b else []),
                                          (row["y_p"] - 0.9, "vdd", 1, [])):
            units = [pair[side] for pair in row["placed"].values()] + extra
            xs = [x for unit in units for x in unit.rings]
            end = gnd_x + 1.5 if net == "gnd" else vdd_x + 1.5
            wire(cell, "met2", min(xs), level_y, end, level_y)
            for x in xs:
                via(cell, x, level_y, "met1", "met2")
            via(cell, end, level_y, "met2", "met3", 2)

    # Strap the inverter rings to the top rails
    for rail_y, side, end in ((y_rail_gnd, 0, gnd_x + 1.5), (y_rail_vdd, 1, vdd_x + 1.5)):
        xs = sorted({x for pair in inverters for x in pair[side].rings})
        wire(cell, "met2", xs[0], rail_y, end, rail_y)
        for x in xs:
            via(cell, x, rail_y, "met1", "met2")
        via(cell, end, rail_y, "met2", "met3", 2)

    # Tie the array's guard ring to the GND trunk along its right side
    for k in range(1, rows + 1):
        y = centre(pads[SEGMENTS, k, 0])[1]
        wire(cell, "met1", right - 0.5, y, gnd_x + 1.5, y, 1.0)
        via(cell, gnd_x + 1.5, y, "met1", "met3", 2)

    # Take TOP out to the left
    top_x = left - 2.0
    top_y = taps[-1][1]
    via(cell, top_x, top_y, "met2", "met3")
    wire(cell, "met2", top_x, top_y, taps[-1][0], top_y)

    # Draw the pads on the bounding box
    (x_min, y_min), (x_max, y_max) = cell.bounding_box()
    y_top = y_max + 1.5
    rect(cell, "met3", gnd_x, y_min, gnd_x + 3.0, y_rail_gnd + 0.5)
    rect(cell, "met3", vdd_x, y_min, vdd_x + 3.0, y_rail_vdd + 0.5)
    wire(cell, "met3", pd_x, y_min + 0.5, pd_x, pd_y, 1.0)
    wire(cell, "met3", top_x, y_min + 0.5, top_x, top_y, 1.0)
    label(cell, "met3", "GND", gnd_x + 1.5, y_min + 0.5)
    label(cell, "met3", "VDD", vdd_x + 1.5, y_min + 0.5)
    label(cell, "met3", "PD", pd_x, y_min + 0.5)
    label(cell, "met3", "TOP", top_x, y_min + 0.5)
    x_right = pd_x + 0.5
    wire(cell, "met3", drain[0], vref_lane, drain[0], y_top - 0.5)
    wire(cell, "met3", drain[0], y_top - 0.5, x_right - 0.5, y_top - 0.5, 1.0)
    label(cell, "met3", "VREF", x_right - 0.5, y_top - 0.5)
    for bit in range(BITS):
        x, y = trunks[f"T{bit}"]
        wire(cell, "met3", x, y, x, y_top - 0.5)
        rect(cell, "met3", x - 0.5, y_top - 1.0, x + 0.5, y_top)
        label(cell, "met3", f"T{bit}", x, y_top - 0.5)
    return cell


if __name__ == "__main__":
    write(ladder())
