* Amplifier bias current
.include sizes.spice
.subckt otabias VBP IB PDB GND

* Floor from a resistor, so the amplifier runs at zero core current
XRB1 VBP nb1 GND sky130_fd_pr__res_high_po_0p35 l={l_rb} $ narrowest, to keep a 4 Mohm body short
XRB2 nb1 nb2 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB3 nb2 nb3 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB4 nb3 nb4 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB5 nb4 nb5 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB6 nb5 nb6 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB7 nb6 nb7 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB8 nb7 nb8 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB9 nb8 nb9 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB10 nb9 nb10 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB11 nb10 nb11 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB12 nb11 nb12 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB13 nb12 nb13 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB14 nb13 nb14 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB15 nb14 nb15 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB16 nb15 nb16 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB17 nb16 nb17 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB18 nb17 nb18 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB19 nb18 nb19 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB20 nb19 nb20 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB21 nb20 nb21 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB22 nb21 nb22 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB23 nb22 nb23 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB24 nb23 nb24 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB25 nb24 nb25 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB26 nb25 nb26 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB27 nb26 nb27 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB28 nb27 nb28 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB29 nb28 nb29 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB30 nb29 nb30 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB31 nb30 nb31 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB32 nb31 nb32 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB33 nb32 nb33 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB34 nb33 nb34 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB35 nb34 nb35 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB36 nb35 nb36 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB37 nb36 nb37 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB38 nb37 nb38 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB39 nb38 nb39 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB40 nb39 nb40 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB41 nb40 nb41 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB42 nb41 nb42 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB43 nb42 nb43 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB44 nb43 nb44 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB45 nb44 nb45 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB46 nb45 nb46 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB47 nb46 nb47 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB48 nb47 nb48 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB49 nb48 nb49 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB50 nb49 nb50 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB51 nb50 nb51 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB52 nb51 nb52 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB53 nb52 nb53 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB54 nb53 nb54 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB55 nb54 nb55 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB56 nb55 nb56 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB57 nb56 nb57 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB58 nb57 nb58 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB59 nb58 nb59 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB60 nb59 nb60 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB61 nb60 nb61 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB62 nb61 nb62 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB63 nb62 nb63 GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XRB64 nb63 NB GND sky130_fd_pr__res_high_po_0p35 l={l_rb}
XMSW NB PDB GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core share from the half unit MT
* Every device on IB is the same unit, because the kit's narrow-width effect would skew a ratio of widths.
* The diode is seven units, the core share nine, and the cascode bias replica copies two more.
XMB1a IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB1b IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB1c IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB1d IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB1e IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB1f IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB1g IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2a VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2b VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2c VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2d VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2e VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2f VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2g VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2h VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2i VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
.ends otabias
