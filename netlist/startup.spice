* Start-up and power-down control
.include sizes.spice
.subckt startup A B G PROBE VBP IB PD PDB PDBUF VDD GND

* PD inverters, long channel for low leakage
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 PDB PD GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI3 PDBUF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so that a PD pulse of tens of ns still lifts PDBUF and the kick capacitor
XMI4 PDBUF PDB GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so that PDBUF is an AC ground for the cascode gates and the switches

* Wake kick of the amplifier bias
* PDBUF falls only after PDB has released VBP, so the full swing reaches VBP and turns the bias
* on at once, instead of after the floor has charged VBP for about 1 us.
XCK VBP PDBUF sky130_fd_pr__cap_mim_m3_1 w={w_ck} l={w_ck}

* R2 replica under the probe current
XRR1 PROBE r1 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR2 r1 r2 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR3 r2 r3 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR4 r3 r4 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR5 r4 r5 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR6 r5 r6 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR7 r6 r7 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR8 r7 r8 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR9 r8 r9 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR10 r9 r10 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR11 r10 r11 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR12 r11 r12 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR13 r12 r13 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR14 r13 r14 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR15 r14 r15 GND sky130_fd_pr__res_high_po_0p35 l={l_rep}
XRR16 r15 GND GND sky130_fd_pr__res_high_po_0p35 l={l_rep}

* Comparison of node A with the probe replica
* The pair is regular-Vt so that, with both inputs at ground, CT sits high enough above K for the
* kick mirror to conduct even with fast pfets and slow nfets at 0 C.
XMC0 CC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={w_pb/2} l={l_pb} ad={0.29*w_pb/2} as={0.29*w_pb/2} pd={2*(w_pb/2+0.29)} ps={2*(w_pb/2+0.29)} $ half the bias branch
XMCS CT PDBUF CC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the lvt tail in PD
XMC1 GND A CT CT sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 K PROBE CT CT sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice MC1, so equal inputs at ground still sink

* Kicks on G, node B and VBP, all released as PROBE passes A
XMK1 K K GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMK2 B K GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the pair current, read by the amplifier as a request for more current
XMK3 G K GND GND sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 15 times the pair current, short to keep K fast and G light
XMK4 VBP K GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bias up while the kick lasts
XMKB K IB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleeds about 100 nA at full core current, so the pair's leakage past release leaves the sinks off
XMKK K PD GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends startup
