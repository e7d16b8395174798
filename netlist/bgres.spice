* Core resistors
.include sizes.spice
.subckt bgres A B EB GND

* R1 one unit, sets the PTAT current dVBE/R1
XR1 B EB GND sky130_fd_pr__res_high_po_0p69 l={l_r1}

* R2a ten units in series, A to GND
XR2a1 A a1 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a2 a1 a2 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a3 a2 a3 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a4 a3 a4 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a5 a4 a5 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a6 a5 a6 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a7 a6 a7 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a8 a7 a8 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a9 a8 a9 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2a10 a9 GND GND sky130_fd_pr__res_high_po_0p69 l={l_r2}

* R2b ten units in series, B to GND
XR2b1 B b1 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b2 b1 b2 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b3 b2 b3 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b4 b3 b4 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b5 b4 b5 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b6 b5 b6 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b7 b6 b7 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b8 b7 b8 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b9 b8 b9 GND sky130_fd_pr__res_high_po_0p69 l={l_r2}
XR2b10 b9 GND GND sky130_fd_pr__res_high_po_0p69 l={l_r2}

* Balance of node A
XCA A GND sky130_fd_pr__cap_mim_m3_1 w={w_ca} l={w_ca} $ rolls node A off above the crossover, so the difference of B and A lags less and the gain margin grows
.ends bgres
