* VREF on a supply step
.include ../netlist/wakeref.spice

* Supply ramp, then a step of 0.18 V in 1 us towards the middle of the range and back
.param vstep = {vdd + 0.18 > 1.981 ? -0.18 : 0.18}
Vdd vdd 0 pwl(0 0 1u {vdd} 12u {vdd} 13u {vdd+vstep} 20u {vdd+vstep} 21u {vdd})
Rpd pd 0 1k
Rt4 t4 vdd 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref
Cload vref 0 2p

.control
set num_threads=1
save v(vref)
tran 10n 28u 0 20n
meas tran vref_before avg v(vref) from=10u to=12u
meas tran vref_high max v(vref) from=12u to=28u
meas tran vref_low min v(vref) from=12u to=28u
let rise_mv = (vref_high - vref_before)*1e3
let fall_mv = (vref_before - vref_low)*1e3
let step_mv = max(rise_mv, fall_mv)
print vref_before rise_mv fall_mv step_mv
.endc
.end
