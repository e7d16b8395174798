* Start-up
.include sizes.spice
.subckt startup A PROBE VBP PD PDB VDD GND

* PD inverter, long channel for low leakage
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 PDB PD GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* R2 replica under the probe current
XRR1 PROBE r1 GND sky130_fd_pr__res_high_po w={w_core} l={l_rep}
XRR2 r1 r2 GND sky130_fd_pr__res_high_po w={w_core} l={l_rep}
XRR3 r2 r3 GND sky130_fd_pr__res_high_po w={w_core} l={l_rep}
XRR4 r3 GND GND sky130_fd_pr__res_high_po w={w_core} l={l_rep}

* Steering pair, node A against the replica
XMC0 CT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w_pb/4} l={l_pb} ad={0.29*w_pb/4} as={0.29*w_pb/4} pd={2*(w_pb/4+0.29)} ps={2*(w_pb/4+0.29)} $ a quarter of the bias branch
XMC1 GND A CT CT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 A PROBE CT CT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice MC1, so equal inputs at ground still inject
.ends startup
