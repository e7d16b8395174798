* Mirror headroom and copy error on a supply step
.include ../netlist/wakeref.spice

* Supply and pins, PD low, code 16
Vdd vdd 0 dc {vdd}
Rpd pd 0 1k
Rt4 t4 vdd 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref
Cload vref 0 2p

* Guide the operating point away from the zero-current state
.nodeset v(xdut.g)=0.7 v(xdut.a)=0.7 v(xdut.b)=0.7

.control
set num_threads=1
op

* Headroom of the units and their cascodes
let top_v = v(xdut.top)
let a_v = v(xdut.a)
let g_v = v(xdut.g)
let vcas_v = v(xdut.xmirror.vcas)
let ma_vsd = abs(@m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[vds])
let ma_vdsat = abs(@m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mo_vsd = abs(@m.xdut.xmirror.xmo1.msky130_fd_pr__pfet_01v8_lvt[vds])
let mo_vdsat = abs(@m.xdut.xmirror.xmo1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ca_vsd = abs(@m.xdut.xmirror.xca1.msky130_fd_pr__pfet_01v8_lvt[vds])
let ca_vsg = abs(@m.xdut.xmirror.xca1.msky130_fd_pr__pfet_01v8_lvt[vgs])
let co_vsd = abs(@m.xdut.xmirror.xco1.msky130_fd_pr__pfet_01v8_lvt[vds])
let cas_vdsat = abs(@m.xdut.xmirror.xco1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let replica_vsd = v(xdut.xmirror.sr) - v(xdut.xmirror.cr)
let replica_vdsat = abs(@m.xdut.xmirror.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_vds = v(xdut.xmirror.vcas)
let probe_cas_vsd = v(xdut.xmirror.cp) - v(xdut.probe)
let mt_vsd = v(xdut.xmirror.st) - v(xdut.ib)
print top_v a_v g_v vcas_v ma_vsd ma_vdsat mo_vsd mo_vdsat ca_vsd ca_vsg co_vsd cas_vdsat
print replica_vsd replica_vdsat sink_vds probe_cas_vsd mt_vsd

* Keep the first point
let ma_id = abs(@m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[id])
let mo_id = abs(@m.xdut.xmirror.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])
let vref_v = v(vref)
let offset_v = v(xdut.a) - v(xdut.b)
let vdd_v = v(vdd)

* Step the supply by 0.1 V and compare
alter vdd dc = $&vdd_v + 0.1
op
let ma_step_ppm = (abs(@m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[id])/op1.ma_id - 1)*1e6
let mo_step_ppm = (abs(@m.xdut.xmirror.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])/op1.mo_id - 1)*1e6
let vref_step_uv = (v(vref) - op1.vref_v)*1e6
let offset_step_uv = (v(xdut.a) - v(xdut.b) - op1.offset_v)*1e6
let step_rejection_db = -20*log10(abs(vref_step_uv)*1e-6/0.1)
print ma_step_ppm mo_step_ppm offset_step_uv vref_step_uv step_rejection_db
.endc
.end
