* Start-up on a supply ramp
.include ../netlist/wakeref.spice
.param tramp=1u

* Supply ramp from zero, PD held low, code 16
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Rpd pd 0 1k
Rt4 t4 vdd 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref
Cload vref 0 2p

.tran 10n {tramp+60u} 0 {max(tramp/2000, 10n)}
.meas tran vref_end avg v(vref) from={tramp+55u} to={tramp+60u}
.control
set num_threads=1
set numdgt=12
run
wrdata ramp.txt v(vref)
.endc
.end
