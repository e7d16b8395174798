* Supply current, active and power-down
.include ../netlist/wakeref.spice

* Supply and pins, code 16
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 40u 0 40.01u {vdd})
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
tran 20n 80u
meas tran idd_on avg i(vdd) from=30u to=38u
meas tran idd_off avg i(vdd) from=70u to=80u
let active_ua = -idd_on*1e6
let pd_na = -idd_off*1e9
print active_ua pd_na
.endc
.end
