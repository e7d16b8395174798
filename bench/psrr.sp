* Supply rejection
.include ../netlist/wakeref.spice

* Supply with a small-signal ripple, PD low, code 16
Vdd vdd 0 dc {vdd} ac 1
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
let vref_op = v(vref)
print vref_op
if abs(vref_op - 0.6) < 0.05
  ac dec 20 1 10meg
  let rejection = -db(v(vref))
  meas ac psrr_10k_db find rejection at=10k
  meas ac psrr_dc_db find rejection at=1
  wrdata psrr.txt v(vref)
else
  echo "operating point VREF out of the 0.6 V +- 50 mV window, no figure"
end
.endc
.end
