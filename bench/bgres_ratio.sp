* Core resistor ratio R2/R1
.include ../netlist/bgres.spice

* Ports held at the loop's operating point, R1 across one delta-VBE
Va a 0 0.6
Vb b 0 0.6
Veb eb 0 0.546
Xdut a b eb 0 bgres

.control
set num_threads=1
op
let r1 = (v(b) - v(eb))/i(veb)
let r2a = v(a)/(-i(va))
let r2b = v(b)/(-i(vb) - i(veb))
let ratio_a = r2a/r1
let ratio_b = r2b/r1
* Report the string further from the design ratio, so a fault in either shows
if abs(ratio_a - 10.7) > abs(ratio_b - 10.7)
  let ratio = ratio_a
else
  let ratio = ratio_b
end
let r1_kohm = r1/1e3
print ratio ratio_a ratio_b r1_kohm
.endc
.end
