* Delta-VBE of the pnp array
.include ../netlist/qarray.spice

* Equal emitter currents into Q1 and the eight Q2 units, from sources of 100 Mohm
Iea 0 ea 2.3u
Rea ea 0 100meg
Ieb 0 eb 2.3u
Reb eb 0 100meg
Xdut ea eb 0 qarray

.control
set num_threads=1
op
let dvbe_mv = (v(ea) - v(eb))*1e3
let vbe_mv = v(ea)*1e3
print dvbe_mv vbe_mv
.endc
.end
