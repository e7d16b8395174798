* Wake-up from PD falling
.include ../netlist/wakeref.spice

* Supply and pins, code 16
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Rpd pd_drive pd 1k
Rt4 t4 vdd 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref
Cload vref 0 2p

* Run to 27.5 us, so that the final mean over the last 5 % starts 21 us after PD falls.
* The 50 ns step limit holds the start-up, and reltol 1e-4 keeps the truncation error
* control tight enough that the settling time does not move with the step.
.control
set num_threads=1
set numdgt=12
option reltol=1e-4
save v(vref) v(pd)
tran 10n 27.5u 0 50n
meas tran vref_end avg v(vref) from=26.125u to=27.5u
wrdata wake.txt v(vref) v(pd)
.endc
.end
