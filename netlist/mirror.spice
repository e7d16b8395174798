* Current mirror
.include sizes.spice
.subckt mirror G A B TOP PROBE IB PDB PDBUF VDD GND

* Cascodes of MA, MB and MO, gates on PDBUF and wells on their sources
* Each regular-Vt cascode runs in weak inversion and holds its unit's drain at its own VSG (0.76 to 1.02 V),
* above A and TOP at every crossing, so MO copies MA at the same drain voltage. PDBUF is ground when active
* and VDD in PD, where the cascodes cut the lvt units, which leak about 1 nA per um with fast pfets at 110 C.
* MPROBE and MT have none, because the start-up and the amplifier bias need no copy accuracy. They are half
* units, half the width over two degeneration units, which saves the current that the second MO unit costs.

* MA two units into node A
XRA1 VDD sA1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMA1 cA1 G sA1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCA1 A PDBUF cA1 cA1 sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XRA2 VDD sA2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMA2 cA2 G sA2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCA2 A PDBUF cA2 cA2 sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MB two units into node B
XRB1 VDD sB1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMB1 cB1 G sB1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCB1 B PDBUF cB1 cB1 sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XRB2 VDD sB2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMB2 cB2 G sB2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCB2 B PDBUF cB2 cB2 sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MO two units into the ladder, the full branch current
XRO1 VDD sO1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMO1 cO1 G sO1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCO1 TOP PDBUF cO1 cO1 sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XRO2 VDD sO2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMO2 cO2 G sO2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCO2 TOP PDBUF cO2 cO2 sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MPROBE half a unit into the start-up replica
XRP1 VDD sP0 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRP2 sP0 sP GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMP PROBE G sP VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir/2} l={l_mir} ad={0.29*w_mir/2} as={0.29*w_mir/2} pd={2*(w_mir/2+0.29)} ps={2*(w_mir/2+0.29)}

* MT half a unit into the amplifier bias
XRT1 VDD sT0 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRT2 sT0 sT GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMT IB G sT VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir/2} l={l_mir} ad={0.29*w_mir/2} as={0.29*w_mir/2} pd={2*(w_mir/2+0.29)} ps={2*(w_mir/2+0.29)}

* Power-down pull-up of G
XMPD G PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only in PD, small to keep G light

* Wire load of G, 120 um across the mirror
CwireG G GND 12f
.ends mirror
