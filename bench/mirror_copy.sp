* Mirror copy of MO against MA at the operating levels
.include ../netlist/mirror.spice
.include ../netlist/otabias.spice

* Supply, PD low
Vdd vdd 0 {vdd}

* Outputs held at their levels, IB into the amplifier's bias diode
Va a 0 0.7
Vb b 0 0.7
Vtop top 0 0.64
Vprobe probe 0 0.7
Xbias vdd ib vdd 0 otabias
Xdut g a b top probe ib vdd 0 vdd 0 mirror

* Servo G so that the two MA units carry 2.28 uA each
Bg g 0 V=min(max(0.8 + 2e7*(i(va) - 4.56u), 0), {vdd})
.nodeset v(g)=0.8

.control
set num_threads=1
op
let ma_ua = i(va)*1e6/2
let g_v = v(g)
let vcas_v = v(xdut.vcas)
let copy = i(vtop)/i(va)
print ma_ua g_v vcas_v copy
.endc
.end
