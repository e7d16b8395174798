* Headroom of the core and the amplifier
.include ../netlist/wakeref.spice

* Supply and pins, code 16
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Rpd pd_drive pd 1k
Rt4 t4 vdd 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref
Cload vref 0 2p

.control
set num_threads=1
tran 20n 40u
meas tran vbe find v(xdut.a) at=39u
meas tran vdd_node find v(vdd) at=39u
meas tran s_node find v(xdut.xota.s) at=39u
meas tran x_node find v(xdut.xota.x) at=39u
meas tran g find v(xdut.g) at=39u
meas tran stage2_vds find v(xdut.g) at=39u
meas tran vref find v(vref) at=39u
meas tran ib_node find v(xdut.ib) at=39u
meas tran vbp find v(xdut.vbp) at=39u
meas tran core_share_source find v(xdut.xmirror.st) at=39u
let tail_vsd = vdd_node - s_node
let pair_vsd = s_node - x_node
let core_share_vsd = core_share_source - ib_node
print tail_vsd pair_vsd core_share_vsd
.endc
.end
