* Amplifier bias current
.include sizes.spice
.subckt otabias VBP IB PDB GND

* Floor from a resistor, so the amplifier runs at zero core current
XRB VBP NB GND sky130_fd_pr__res_high_po w=0.35 l={l_rb} $ narrow to keep a 4 Mohm body short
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
