* Kick release of the start-up against the probe level
.include ../netlist/startup.spice
.include ../netlist/otabias.spice

* Awake, bias from the floor and the half mirror unit into the amplifier's bias diode, loop nodes near their
* operating levels
Vdd vdd 0 {vdd}
Vpd pd 0 0
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pb} l={l_pb} ad={0.29*w_pb} as={0.29*w_pb} pd={2*(w_pb+0.29)} ps={2*(w_pb+0.29)}
Iib vdd ib 1.14u
Xbias vbp ib pdb 0 otabias
Va a 0 0.6
Vb b 0 0.6
Vg g 0 {vdd - 1.05}
Vprobe probe 0 0
Xdut a b g probe vbp ib pd pdb pdbuf vdd 0 startup

.control
set num_threads=1
dc vprobe 0.3 0.9 1m
let ig = -i(vg)
meas dc release_v when ig=100n fall=1
let ig_low_na = ig[0]*1e9
let ig_high_na = ig[600]*1e9
print ig_low_na ig_high_na release_v
.endc
.end
