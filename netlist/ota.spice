* Error amplifier
.include sizes.spice
.subckt ota INP INN G VBP PD PDB PDBUF VDD GND

* Bias diode, fed by otabias
XMP12 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w_pb} l={l_pb} ad={0.29*w_pb} as={0.29*w_pb} pd={2*(w_pb+0.29)} ps={2*(w_pb+0.29)}

* Tail, kept off G, and its power-down switch
XMP11 ST VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w_pt} l={l_pt} ad={0.29*w_pt} as={0.29*w_pt} pd={2*(w_pt+0.29)} ps={2*(w_pt+0.29)} $ a tail fed from G starves while G is high, and the loop then latches at zero current
XMPS S PDBUF ST VDD sky130_fd_pr__pfet_01v8 w={w_ts} l=0.5 ad={0.29*w_ts} as={0.29*w_ts} pd={2*(w_ts+0.29)} ps={2*(w_ts+0.29)} $ in the drain, where its drop leaves the mirror ratio alone

* Input pair, wells on the common source
XMP1 D1 INN S S sky130_fd_pr__pfet_01v8_lvt w={w_in} l={l_in} ad={0.29*w_in/2} as={0.29*w_in} pd={w_in/2+0.58} ps={2*(w_in+0.29)} $ area sets the offset
XMP2 X INP S S sky130_fd_pr__pfet_01v8_lvt w={w_in} l={l_in} ad={0.29*w_in/2} as={0.29*w_in} pd={w_in/2+0.58} ps={2*(w_in+0.29)} $ area sets the offset

* Mirror load
XMN3 D1 D1 GND GND sky130_fd_pr__nfet_01v8_lvt w={w_nl} l={l_nl} ad={0.29*w_nl} as={0.29*w_nl} pd={2*(w_nl+0.29)} ps={2*(w_nl+0.29)}
XMN4 X D1 GND GND sky130_fd_pr__nfet_01v8_lvt w={w_nl} l={l_nl} ad={0.29*w_nl} as={0.29*w_nl} pd={2*(w_nl+0.29)} ps={2*(w_nl+0.29)}

* Second stage
XMN6 G X GND GND sky130_fd_pr__nfet_01v8_lvt w={w_n6} l={l_nl} ad={0.29*w_n6/2} as={0.29*w_n6} pd={w_n6/2+0.58} ps={2*(w_n6+0.29)} $ current density of MN4, so no systematic offset
XMP7 G VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w_p7} l={l_pb} ad={0.29*w_p7/2} as={0.29*w_p7} pd={w_p7/2+0.58} ps={2*(w_p7+0.29)}

* Compensation
XRZ1 G z1 GND sky130_fd_pr__res_high_po_0p69 l={l_rz} $ four units above 1/gm of MN6, zero in the left half-plane
XRZ2 z1 z2 GND sky130_fd_pr__res_high_po_0p69 l={l_rz}
XRZ3 z2 z3 GND sky130_fd_pr__res_high_po_0p69 l={l_rz}
XRZ4 z3 Z GND sky130_fd_pr__res_high_po_0p69 l={l_rz}
XCC Z X sky130_fd_pr__cap_mim_m3_1 w={w_cc} l={w_cc}

* Supply feedforward into the diode of the load
* MN4 copies the current of a supply edge out of X, so the Miller integrator raises G with VDD and the
* units keep their VSG through a step faster than the loop.
XCF D1 VDD sky130_fd_pr__cap_mim_m3_1 w={w_cf} l={w_cf}

* Power-down switches
XMPD2 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND1 X PD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
