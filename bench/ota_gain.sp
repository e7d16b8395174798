* Amplifier open-loop gain into the mirror gates
.include ../netlist/ota.spice
.include ../netlist/otabias.spice
.include ../netlist/mirror.spice

* Supply, PD low
Vdd vdd 0 {vdd}
Rpd pd 0 1k
Rpdb pdb vdd 1k

* Bias from the half mirror unit MT through otabias
Iunit vdd ib 1.15u
Xbias vbp ib pdb 0 otabias

* Inputs near the VBE of the core, through 1 kohm
Vcm cm 0 0.7
Rinp cm inp 1k
Xdut inp inn g vbp pd pdb 0 vdd 0 ota

* Load: the mirror itself, drains held near their operating levels
Xload g drain drain drain drain drain pdb 0 vdd 0 mirror
Vdrain drain 0 0.7

* Hold G about 1.05 V below VDD, as in the core, by DC feedback that opens above a millihertz
.param vshift = {vdd - 1.75}
Lfb g fb 1meg
Vshift fb fbs dc {vshift}
Rinn fbs inn 1k
Cin inn sig 1
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
op
let g_op = v(g)
print g_op
ac dec 20 1 1g
let gain = db(v(g)/v(inn))
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
