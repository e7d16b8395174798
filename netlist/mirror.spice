* Current mirror
.include sizes.spice
.subckt mirror G A B TOP PROBE IB PDB PDBUF VDD GND

* Every unit hangs from VDD through a regular-Vt switch on PDBUF, which cuts it in PD. The lvt
* units and their lvt cascodes leak several nA each with fast pfets at 110 C, so neither can be the cut.
* The cascode gates come from the replica on VCAS, which keeps each unit's VSD at its VSG less the
* cascode's, about 0.1 V above VDSAT at every crossing and independent of VDD.

* MA two units into node A
XSA1 hA1 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRA1 hA1 sA1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMA1 cA1 G sA1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCA1 A VCAS cA1 cA1 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XSA2 hA2 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRA2 hA2 sA2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMA2 cA2 G sA2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCA2 A VCAS cA2 cA2 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MB two units into node B
XSB1 hB1 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRB1 hB1 sB1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMB1 cB1 G sB1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCB1 B VCAS cB1 cB1 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XSB2 hB2 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRB2 hB2 sB2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMB2 cB2 G sB2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCB2 B VCAS cB2 cB2 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MO two units into the ladder, the full branch current
XSO1 hO1 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRO1 hO1 sO1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMO1 cO1 G sO1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCO1 TOP VCAS cO1 cO1 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XSO2 hO2 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRO2 hO2 sO2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMO2 cO2 G sO2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCO2 TOP VCAS cO2 cO2 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MPROBE half a unit into the start-up replica, cascoded like node A so that PROBE cannot lead A
XSP hP PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw/2} l=0.5 ad={0.29*w_sw/2} as={0.29*w_sw/2} pd={2*(w_sw/2+0.29)} ps={2*(w_sw/2+0.29)}
XRP1 hP sP0 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRP2 sP0 sP GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMP cP G sP VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir/2} l={l_mir} ad={0.29*w_mir/2} as={0.29*w_mir/2} pd={2*(w_mir/2+0.29)} ps={2*(w_mir/2+0.29)}
XCP PROBE VCAS cP cP sky130_fd_pr__pfet_01v8_lvt w={w_cas/2} l={l_cas} ad={0.29*w_cas/2} as={0.29*w_cas/2} pd={2*(w_cas/2+0.29)} ps={2*(w_cas/2+0.29)}

* MT half a unit into the amplifier bias
XST hT PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw/2} l=0.5 ad={0.29*w_sw/2} as={0.29*w_sw/2} pd={2*(w_sw/2+0.29)} ps={2*(w_sw/2+0.29)}
XRT1 hT sT0 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRT2 sT0 sT GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMT IB G sT VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir/2} l={l_mir} ad={0.29*w_mir/2} as={0.29*w_mir/2} pd={2*(w_mir/2+0.29)} ps={2*(w_mir/2+0.29)}

* Cascode bias replica, a seventh of a unit at the units' density
* MR1, MR2 and MRC all have their gates on VCAS, so the series pair MR1 and MR2 takes the VSG of a unit
* and VCAS sits one unit VSG below the degenerated source, where G sits, less the drop of the eighth
* resistor (about 36 mV), which the units keep as extra VSD. MR2's drain is then one cascode VSG above
* VCAS, as each unit's is. The sink comes from the IB line, so the replica runs with the core and needs
* no PMOS on G.
XSR hR PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw/7} l=0.5 ad={0.29*w_sw/7} as={0.29*w_sw/7} pd={2*(w_sw/7+0.29)} ps={2*(w_sw/7+0.29)}
XRR1 hR r1 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR2 r1 r2 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR3 r2 r3 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR4 r3 r4 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR5 r4 r5 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR6 r5 r6 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR7 r6 r7 GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XRR8 r7 sR GND sky130_fd_pr__res_high_po w={w_core} l={l_deg}
XMR1 cR1 VCAS sR VDD sky130_fd_pr__pfet_01v8_lvt w={w_rep} l={l_mir} ad={0.29*w_rep} as={0.29*w_rep} pd={2*(w_rep+0.29)} ps={2*(w_rep+0.29)}
XMR2 cR VCAS cR1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_rep} l={l_mir} ad={0.29*w_rep} as={0.29*w_rep} pd={2*(w_rep+0.29)} ps={2*(w_rep+0.29)}
XMRC VCAS VCAS cR cR sky130_fd_pr__pfet_01v8_lvt w={w_cas/7} l={l_cas} ad={0.29*w_cas/7} as={0.29*w_cas/7} pd={2*(w_cas/7+0.29)} ps={2*(w_cas/7+0.29)}
XMRS1 VCAS IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMRS2 VCAS IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}

* VCAS rests at ground in PD, so the cascodes conduct as soon as PD falls
XMRD VCAS PDBUF GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Power-down pull-up of G
XMPD G PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only in PD, small to keep G light

* Wire load of G, 120 um across the mirror
CwireG G GND 12f
.ends mirror
