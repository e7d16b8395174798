"""Amplifier layout"""

import math

import gdstk

from draw import Placed, gates, generate, label, pin, place, rect, sizes, snap, strap, top_plate, via, wire, write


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
    cells = generate(devices, "ota")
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

    # Join VBP, and bring out PDB
    drain = mpd2.tall[2]
    gates(cell, mp12.bottom + mp11.bottom + mp7.bottom, c_vbp, extra=[mpd2.strips[1]])
    rect(cell, "met1", drain[0], c_vbp, drain[2], drain[1] + 0.3)
    bar = mpd2.top[0]
    wire(cell, "met1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, (bar[0] + bar[2]) / 2, mpd2.box[3] + 0.6)

    # Join the tail drains to MPS as ST, and drop S from MPS to the pair
    strap(cell, y_bias + 3, [*mps.strips[1::2], *mp11.strips[1::2]])
    strap(cell, y_bias - 2, mps.strips[::2])
    x_s = mps.strips[0]
    via(cell, x_s, y_bias - 2, "met2", "met3")
    wire(cell, "met3", x_s, y_pair - 4, x_s, y_bias - 2)
    via(cell, x_s, y_pair - 4, "met2", "met3")

    # Bring out PDBUF
    gates(cell, mps.top, mps.box[3] + 0.6)

    # Join G from MP7 and MN6 to Rz
    x_g = mn6.strips[1]
    via(cell, x_g, y_nmos + 2, "met1", "met3")
    via(cell, x_g, y_bias + 2, "met1", "met3")
    wire(cell, "met3", x_g, y_nmos + 2, x_g, y_bias + 2)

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

    # Bring every port up to a pad on the top edge, on met4 over the block
    # Each riser leaves its net where no other net's met2 or met3 passes.
    edge = mp11.box[3] + 2.0
    rect(cell, "met3", spine, y_bias + 1.0, spine + 2.0, edge - 1.0)
    pin(cell, "VDD", spine + 1.5, edge, width=3.0)
    pin(cell, "GND", 4.5, edge, start=(4.5, y_nmos), lower="met2")
    pin(cell, "PDBUF", 8.0, edge, start=(8.0, mps.box[3] + 0.6), lower="met1")
    pin(cell, "INN", 17.0, edge, start=(17.0, c_inn), lower="met1")
    pin(cell, "INP", 20.5, edge, start=(20.5, c_inp), lower="met1")
    pin(cell, "VBP", 24.0, edge, start=(24.0, c_vbp), lower="met1")
    wire(cell, "met3", x_g, y_bias + 2, x_g, edge - 0.5)
    pin(cell, "G", x_g, edge)
    x_pdb = (mpd2.top[0][0] + mpd2.top[0][2]) / 2
    pin(cell, "PDB", x_pdb, edge, start=(x_pdb, mpd2.box[3] + 0.6), lower="met1")

    # Turn PD's riser aside from PDB's
    x_pd = (mnd1.bottom[0][0] + mnd1.bottom[0][2]) / 2
    via(cell, x_pd, mnd1.box[1] - 0.6, "met1", "met4")
    wire(cell, "met4", x_pd, mnd1.box[1] - 0.6, x_pd, y_bias - 3.0)
    wire(cell, "met4", x_pd, y_bias - 3.0, x_pd + 3.0, y_bias - 3.0)
    pin(cell, "PD", x_pd + 3.0, edge, start=(x_pd + 3.0, y_bias - 3.0), lower="met4")
    return cell


if __name__ == "__main__":
    write(ota(sizes()))
