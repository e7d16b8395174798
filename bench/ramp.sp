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

* Stop where the final mean over the last 5 % starts 21 us after the ramp ends. The step
* limit holds 200 steps on the ramp and 50 ns in the start-up, and reltol 1e-4 keeps the
* truncation error control tight enough that the settling time does not move with the step.
* Each expression names tramp itself, not a derived parameter, because the sign-off tool
* sets tramp after the deck's own .param line.
.option reltol=1e-4
.save v(vref)
.tran 10n {(tramp+21u)/0.95} 0 {max(tramp/200, 50n)}
.meas tran vref_end avg v(vref) from={tramp+21u} to={(tramp+21u)/0.95}
.control
set num_threads=1
set numdgt=12
run
wrdata ramp.txt v(vref)
.endc
.end
