* Current mirror
.include sizes.spice
.subckt mirror G A B TOP PROBE IB PDB PDBUF VDD GND

* Every unit hangs from VDD through a regular-Vt switch on PDBUF, which cuts it in PD. The lvt
* units and their lvt cascodes leak several nA each with fast pfets at 110 C, so neither can be the cut.
* The cascode gates come from the replica on VCAS, which keeps each unit's VSD at its VSG less the
* cascode's, about 0.1 V above VDSAT at every crossing and independent of VDD.

* MA two units into node A
XSA1 hA1 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRA1a hA1 sA1_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRA1b sA1_1 sA1_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRA1c sA1_2 sA1_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRA1d sA1_3 sA1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMA1 cA1 G sA1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCA1 A VCAS cA1 cA1 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XSA2 hA2 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRA2a hA2 sA2_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRA2b sA2_1 sA2_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRA2c sA2_2 sA2_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRA2d sA2_3 sA2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMA2 cA2 G sA2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCA2 A VCAS cA2 cA2 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MB two units into node B
XSB1 hB1 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRB1a hB1 sB1_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRB1b sB1_1 sB1_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRB1c sB1_2 sB1_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRB1d sB1_3 sB1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMB1 cB1 G sB1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCB1 B VCAS cB1 cB1 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XSB2 hB2 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRB2a hB2 sB2_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRB2b sB2_1 sB2_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRB2c sB2_2 sB2_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRB2d sB2_3 sB2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMB2 cB2 G sB2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCB2 B VCAS cB2 cB2 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MO two units into the ladder, the full branch current
XSO1 hO1 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRO1a hO1 sO1_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRO1b sO1_1 sO1_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRO1c sO1_2 sO1_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRO1d sO1_3 sO1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMO1 cO1 G sO1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCO1 TOP VCAS cO1 cO1 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
XSO2 hO2 PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw} l=0.5 ad={0.29*w_sw} as={0.29*w_sw} pd={2*(w_sw+0.29)} ps={2*(w_sw+0.29)}
XRO2a hO2 sO2_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRO2b sO2_1 sO2_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRO2c sO2_2 sO2_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRO2d sO2_3 sO2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMO2 cO2 G sO2 VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir} l={l_mir} ad={0.29*w_mir} as={0.29*w_mir} pd={2*(w_mir+0.29)} ps={2*(w_mir+0.29)}
XCO2 TOP VCAS cO2 cO2 sky130_fd_pr__pfet_01v8_lvt w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}

* MPROBE half a unit into the start-up replica, cascoded like node A so that PROBE cannot lead A
XSP hP PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw/2} l=0.5 ad={0.29*w_sw/2} as={0.29*w_sw/2} pd={2*(w_sw/2+0.29)} ps={2*(w_sw/2+0.29)}
XRP1a hP sP0_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP1b sP0_1 sP0_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP1c sP0_2 sP0_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP1d sP0_3 sP0 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP2a sP0 sP_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP2b sP_1 sP_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP2c sP_2 sP_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRP2d sP_3 sP GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMP cP G sP VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir/2} l={l_mir} ad={0.29*w_mir/2} as={0.29*w_mir/2} pd={2*(w_mir/2+0.29)} ps={2*(w_mir/2+0.29)}
XCP PROBE VCAS cP cP sky130_fd_pr__pfet_01v8_lvt w={w_cas/2} l={l_cas} ad={0.29*w_cas/2} as={0.29*w_cas/2} pd={2*(w_cas/2+0.29)} ps={2*(w_cas/2+0.29)}

* MT half a unit into the amplifier bias
XST hT PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw/2} l=0.5 ad={0.29*w_sw/2} as={0.29*w_sw/2} pd={2*(w_sw/2+0.29)} ps={2*(w_sw/2+0.29)}
XRT1a hT sT0_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT1b sT0_1 sT0_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT1c sT0_2 sT0_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT1d sT0_3 sT0 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT2a sT0 sT_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT2b sT_1 sT_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT2c sT_2 sT_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRT2d sT_3 sT GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMT IB G sT VDD sky130_fd_pr__pfet_01v8_lvt w={w_mir/2} l={l_mir} ad={0.29*w_mir/2} as={0.29*w_mir/2} pd={2*(w_mir/2+0.29)} ps={2*(w_mir/2+0.29)}

* Cascode bias replica, a seventh of a unit at the units' density
* MR1, MR2 and MRC all have their gates on VCAS, so the series pair MR1 and MR2 takes the VSG of a unit
* and VCAS sits one unit VSG below the degenerated source, where G sits, less the drop of the eighth
* resistor (about 36 mV), which the units keep as extra VSD. MR2's drain is then one cascode VSG above
* VCAS, as each unit's is. The sink comes from the IB line, so the replica runs with the core and needs
* no PMOS on G.
XSR hR PDBUF VDD VDD sky130_fd_pr__pfet_01v8 w={w_sw/7} l=0.5 ad={0.29*w_sw/7} as={0.29*w_sw/7} pd={2*(w_sw/7+0.29)} ps={2*(w_sw/7+0.29)}
XRR1a hR r1_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR1b r1_1 r1_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR1c r1_2 r1_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR1d r1_3 r1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR2a r1 r2_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR2b r2_1 r2_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR2c r2_2 r2_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR2d r2_3 r2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR3a r2 r3_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR3b r3_1 r3_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR3c r3_2 r3_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR3d r3_3 r3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR4a r3 r4_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR4b r4_1 r4_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR4c r4_2 r4_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR4d r4_3 r4 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR5a r4 r5_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR5b r5_1 r5_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR5c r5_2 r5_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR5d r5_3 r5 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR6a r5 r6_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR6b r6_1 r6_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR6c r6_2 r6_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR6d r6_3 r6 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR7a r6 r7_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR7b r7_1 r7_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR7c r7_2 r7_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR7d r7_3 r7 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR8a r7 sR_1 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR8b sR_1 sR_2 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR8c sR_2 sR_3 GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XRR8d sR_3 sR GND sky130_fd_pr__res_high_po_0p69 l={l_deg}
XMR1 cR1 VCAS sR VDD sky130_fd_pr__pfet_01v8_lvt w={w_rep} l={l_mir} ad={0.29*w_rep} as={0.29*w_rep} pd={2*(w_rep+0.29)} ps={2*(w_rep+0.29)}
XMR2 cR VCAS cR1 VDD sky130_fd_pr__pfet_01v8_lvt w={w_rep} l={l_mir} ad={0.29*w_rep} as={0.29*w_rep} pd={2*(w_rep+0.29)} ps={2*(w_rep+0.29)}
XMRC VCAS VCAS cR cR sky130_fd_pr__pfet_01v8_lvt w={w_cas/7} l={l_cas} ad={0.29*w_cas/7} as={0.29*w_cas/7} pd={2*(w_cas/7+0.29)} ps={2*(w_cas/7+0.29)}
XMRS1 VCAS IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMRS2 VCAS IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}

* VCAS rests at ground in PD, so the cascodes conduct as soon as PD falls
XMRD VCAS PDBUF GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Power-down pull-up of G
XMPD G PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only in PD, small to keep G light

.ends mirror
