"""Device sizing"""

import math
import sys
from pathlib import Path

import numpy as np

from wakeref import gmid

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
BOLTZMANN_OVER_Q = 8.617333e-5

# Operating point at tt, 1.8 V, 27 C
VDD = 1.8
TEMP_K = 300.15
UNIT_CURRENT = 2.28e-6
PTAT_CURRENT = 2.062e-6
R2_OVER_R1 = 10.70
DEGENERATION = 0.25
DEGENERATION_UNITS = 4
BIAS_FLOOR = 0.3e-6
BIAS_SHARE = 1.5e-6
BIAS_CURRENT = BIAS_FLOOR + BIAS_SHARE
TAIL_CURRENT = 6.4e-6
STAGE2_CURRENT = 4.5e-6
MILLER_CAP = 0.9e-12
FEEDFORWARD_CAP = 0.9e-12
BALANCE_CAP = 0.6e-12
KICK_CAP = 0.8e-12
RZ_TIMES = 4.0
REPLICA_SHARE = 0.8
PROBE_SHARE = 0.5
BIAS_UNIT_SHARE = 0.5

# Matching areas and lengths
PAIR_AREA = 200.0
PAIR_LENGTH = 2.0
MIRROR_LENGTH = 3.0
UNIT_GM_ID = 6.5
CASCODE_WIDTH = 32.0
CASCODE_LENGTH = 1.0
REPLICA_DIVIDER = 7
BIAS_UNITS = 7
REPLICA_SINK_UNITS = 2
SWITCH_WIDTH = 16.0
LOAD_LENGTH = 3.0
LOAD_GM_ID = 18.5
TAIL_LENGTH = 4.0
BIAS_LENGTH = 2.0
RES_WIDTH = 0.69
BIAS_UNIT_WIDTH = 0.84
MIM_DENSITY = 2e-15
RZ_WIDTH = 0.69
RZ_UNITS = 4
RB_WIDTH = 0.35
RB_UNITS = 64
TAIL_SWITCH_WIDTH = 40.0
REPLICA_WIDTH = 0.35
REPLICA_UNITS = 16


def res_length(resistance, width=RES_WIDTH):
    """Body length of one res_high_po of the given value at nominal, head included, to 10 nm.

    The kit's width-named devices are the generic device at their width, so one formula serves both.
    """
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = 345.8312 / (effective + 0.1558)
    length = (resistance - head) * effective / 325.0 - 0.247
    if length <= 0:
        raise ValueError(f"{resistance:g} ohm is below one head of res_high_po at w = {width:g} um")
    return round(length, 2)


def sizes():
    """Every parameter of netlist/sizes.spice, with its reason."""
    found = []

    def put(name, value, reason):
        found.append((name, value, reason))

    # Core resistors
    r1 = BOLTZMANN_OVER_Q * TEMP_K * math.log(8) / PTAT_CURRENT
    put("w_core", RES_WIDTH, "res_high_po_0p69 for the core resistors and the mirror degeneration, one width so that heads and tempco track")
    put("l_r1", res_length(r1), f"R1 = {r1 / 1e3:.2f} kohm, dVBE/R1 = {PTAT_CURRENT * 1e6:g} uA")
    put("l_r2", res_length(R2_OVER_R1 * r1 / 10), f"R2 = {R2_OVER_R1:g} R1 in ten units, zero tempco by simulation")

    # Mirror units
    width = gmid.width_for(PFET_LVT, MIRROR_LENGTH, UNIT_CURRENT, UNIT_GM_ID)
    put("w_mir", round(width, 2), f"gm/ID {UNIT_GM_ID:g} at {UNIT_CURRENT * 1e6:g} uA, strong inversion for matching")
    put("l_mir", MIRROR_LENGTH, "matching and output resistance against gate load: longer puts the degeneration bypass near the crossover")
    put("l_deg", res_length(DEGENERATION / UNIT_CURRENT / DEGENERATION_UNITS), f"{DEGENERATION:g} V of source degeneration in {DEGENERATION_UNITS} units, near the length of an R2 unit")
    put("w_cas", CASCODE_WIDTH, "lvt cascode in weak inversion at one unit, VSG well under the unit's VSG less VDSAT at every crossing")
    put("l_cas", CASCODE_LENGTH, "long enough that A and TOP moving apart over temperature leave MO's copy within 500 ppm of MA, short enough for the gain margin")
    put("w_sw", SWITCH_WIDTH, "regular-Vt PD switch above each unit's degeneration, wide so that its drop, which moves with VDD, leaves MO and MA alike with mismatch")
    put("w_rep", round(2 * width / REPLICA_DIVIDER, 2), f"cascode bias replica, two in series make a {REPLICA_DIVIDER}th of a unit")

    # Amplifier input pair and load
    put("w_in", PAIR_AREA / PAIR_LENGTH, f"{PAIR_AREA:g} um2 a side for the offset")
    put("l_in", PAIR_LENGTH, "short enough for headroom at ss and 0 C")
    side = TAIL_CURRENT / 2
    load = gmid.width_for(NFET_LVT, LOAD_LENGTH, side, LOAD_GM_ID)
    put("w_nl", round(load, 2), f"lvt at gm/ID {LOAD_GM_ID:g}, whose low VGS keeps the pair saturated with fast pfets at 110 C, wide for the offset")
    put("l_nl", LOAD_LENGTH, "matching, and the same length for the second stage")
    put("w_n6", round(load * STAGE2_CURRENT / side, 2), "current density and length of the mirror load, so no systematic offset at any corner")

    # Bias mirror
    diode = gmid.width_for(PFET_LVT, BIAS_LENGTH, BIAS_CURRENT, 12.0)
    put("w_pb", round(diode, 2), f"gm/ID 12 at {BIAS_CURRENT * 1e6:g} uA, lvt for less spread of the bias over corners")
    put("l_pb", BIAS_LENGTH, "bias mirror length")
    put("w_pt", round(diode * TAIL_CURRENT / BIAS_CURRENT * TAIL_LENGTH / BIAS_LENGTH, 2), f"tail of {TAIL_CURRENT * 1e6:g} uA")
    put("l_pt", TAIL_LENGTH, "long, so the tail holds its current as VDD moves its drain at sf, 0 C")
    put("w_ts", TAIL_SWITCH_WIDTH, "regular-Vt switch under the tail, cut in PD, under 10 mV at sf, 0 C, where the tail has the least headroom")
    put("w_p7", round(diode * STAGE2_CURRENT / BIAS_CURRENT, 2), f"second stage of {STAGE2_CURRENT * 1e6:g} uA")
    vsg = gmid.vgs_for(PFET_LVT, BIAS_LENGTH, 12.0)
    put("l_rb", res_length((VDD - vsg) / BIAS_FLOOR / RB_UNITS, RB_WIDTH), f"floor of (VDD - {vsg:.3f} V)/{BIAS_FLOOR * 1e6:g} uA in {RB_UNITS} units")
    unit_share = BIAS_UNIT_SHARE * UNIT_CURRENT
    sink = gmid.width_for(NFET, BIAS_LENGTH, unit_share, 15.0)
    bias_length = round(BIAS_LENGTH * BIAS_UNITS * BIAS_UNIT_WIDTH / sink, 2)
    put("w_nb", BIAS_UNIT_WIDTH, f"IB diode in {BIAS_UNITS} units, gm/ID about 15 at {unit_share * 1e6:g} uA from the half mirror unit MT")
    put("l_nb", bias_length, f"{BIAS_UNITS} units at this length, the core share {round(BIAS_UNITS * BIAS_SHARE / unit_share)} more, so that the replica sink is {REPLICA_SINK_UNITS} of the same units and copies {REPLICA_SINK_UNITS}/{BIAS_UNITS} of MT, with a 15 mV spread of VCAS over mismatch")

    # Compensation
    pair = gmid.table(PFET_LVT, PAIR_LENGTH)
    gm_in = side * float(_at_density(pair, side / (PAIR_AREA / PAIR_LENGTH)))
    gbw = gm_in / (2 * math.pi * MILLER_CAP)
    put("w_cc", round(math.sqrt(MILLER_CAP / MIM_DENSITY), 2), f"Cc = {MILLER_CAP * 1e12:.2f} pF, {gbw / 1e6:.0f} MHz, 10 dB of gain margin")
    put("w_cf", round(math.sqrt(FEEDFORWARD_CAP / MIM_DENSITY), 2), f"{FEEDFORWARD_CAP * 1e12:.2f} pF from VDD to D1, Cc's value, so G rises as fast as VDD")
    put("w_ca", round(math.sqrt(BALANCE_CAP / MIM_DENSITY), 2), f"{BALANCE_CAP * 1e12:.2f} pF on node A, so its phase lag nears that of node B above the crossover")
    gm6 = STAGE2_CURRENT * LOAD_GM_ID
    rz = RZ_TIMES / gm6
    put("l_rz", res_length(rz / RZ_UNITS, RZ_WIDTH), f"Rz = {RZ_TIMES:g}/gm6 = {rz / 1e3:.1f} kohm in {RZ_UNITS} units, zero in the left half-plane")

    # Start-up replica and wake kick
    replica = REPLICA_SHARE * 2 * R2_OVER_R1 * r1 / PROBE_SHARE / REPLICA_UNITS
    put("l_rep", res_length(replica, REPLICA_WIDTH), f"{REPLICA_SHARE:g} of 2 R2 at a half unit, in {REPLICA_UNITS} narrow units that keep the probe fast")
    put("w_ck", round(math.sqrt(KICK_CAP / MIM_DENSITY), 2), f"{KICK_CAP * 1e12:.1f} pF from PDBUF, drops VBP about 0.5 V as PD falls")

    return found


def _at_density(table, current_per_width):
    """gm/ID of a table at a drain current per um of width."""
    index = int(np.argmin(abs(np.log(table.id_w) - math.log(current_per_width))))
    return table.gm_id[index]


def write(path):
    lines = ["* Device sizes, generated by wakeref/sizing.py (make size); do not edit"]
    for name, value, reason in sizes():
        lines.append(f".param {name}={value:.6g} $ {reason}")
        print(f"  {name:8s} {value:10.4g}  {reason}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    print("sizing from gm/ID tables")
    write(sys.argv[1] if len(sys.argv) > 1 else "netlist/sizes.spice")
