* Amplifier bias current into VBP
.include ../netlist/otabias.spice

* VBP one VSG below the supply, the half mirror unit's share into IB, PDB high
Vdd vdd 0 {vdd}
Vvbp vbp 0 {vdd - 0.6}
Iib vdd ib 1.14u
Vpdb pdb 0 {vdd}
Xdut vbp ib pdb 0 otabias

.control
set num_threads=1
op
let ivbp_ua = -i(vvbp)*1e6
let vib = v(ib)
print ivbp_ua vib
.endc
.end
