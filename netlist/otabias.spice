* Amplifier bias current
.include sizes.spice
.subckt otabias VBP IB PDB GND

* Floor from a resistor, so the amplifier runs at zero core current
XRB VBP NB GND sky130_fd_pr__res_high_po w=0.35 l={l_rb} $ narrow to keep a 4 Mohm body short
XMSW NB PDB GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core share from one mirror unit
XMB1 IB IB GND GND sky130_fd_pr__nfet_01v8 w={w_nb} l={l_nb} ad={0.29*w_nb} as={0.29*w_nb} pd={2*(w_nb+0.29)} ps={2*(w_nb+0.29)}
XMB2 VBP IB GND GND sky130_fd_pr__nfet_01v8 w={w_ns} l={l_nb} ad={0.29*w_ns} as={0.29*w_ns} pd={2*(w_ns+0.29)} ps={2*(w_ns+0.29)}
.ends otabias
