* VREF against trim code, whole macro
.include ../netlist/wakeref.spice

* Supply ramp, PD low
Vdd vdd 0 pwl(0 0 1u {vdd})
Rpd pd 0 1k

* Trim bits, code 0 until 40 us, then one code every 6 us up to 31
Vt0 t0_drive 0 PWL(0 0 40u 0 40.001u {vdd} 46u {vdd} 46.001u 0 52u 0 52.001u {vdd} 58u {vdd}
+ 58.001u 0 64u 0 64.001u {vdd} 70u {vdd} 70.001u 0 76u 0 76.001u {vdd} 82u {vdd}
+ 82.001u 0 88u 0 88.001u {vdd} 94u {vdd} 94.001u 0 100u 0 100.001u {vdd} 106u {vdd}
+ 106.001u 0 112u 0 112.001u {vdd} 118u {vdd} 118.001u 0 124u 0 124.001u {vdd} 130u {vdd}
+ 130.001u 0 136u 0 136.001u {vdd} 142u {vdd} 142.001u 0 148u 0 148.001u {vdd} 154u {vdd}
+ 154.001u 0 160u 0 160.001u {vdd} 166u {vdd} 166.001u 0 172u 0 172.001u {vdd} 178u {vdd}
+ 178.001u 0 184u 0 184.001u {vdd} 190u {vdd} 190.001u 0 196u 0 196.001u {vdd} 202u {vdd}
+ 202.001u 0 208u 0 208.001u {vdd} 214u {vdd} 214.001u 0 220u 0 220.001u {vdd})
Rt0 t0_drive t0 1k
Vt1 t1_drive 0 PWL(0 0 46u 0 46.001u {vdd} 58u {vdd} 58.001u 0 70u 0 70.001u {vdd} 82u {vdd}
+ 82.001u 0 94u 0 94.001u {vdd} 106u {vdd} 106.001u 0 118u 0 118.001u {vdd} 130u {vdd}
+ 130.001u 0 142u 0 142.001u {vdd} 154u {vdd} 154.001u 0 166u 0 166.001u {vdd} 178u {vdd}
+ 178.001u 0 190u 0 190.001u {vdd} 202u {vdd} 202.001u 0 214u 0 214.001u {vdd})
Rt1 t1_drive t1 1k
Vt2 t2_drive 0 PWL(0 0 58u 0 58.001u {vdd} 82u {vdd} 82.001u 0 106u 0 106.001u {vdd} 130u {vdd}
+ 130.001u 0 154u 0 154.001u {vdd} 178u {vdd} 178.001u 0 202u 0 202.001u {vdd})
Rt2 t2_drive t2 1k
Vt3 t3_drive 0 PWL(0 0 82u 0 82.001u {vdd} 130u {vdd} 130.001u 0 178u 0 178.001u {vdd})
Rt3 t3_drive t3 1k
Vt4 t4_drive 0 PWL(0 0 130u 0 130.001u {vdd})
Rt4 t4_drive t4 1k

Xdut vref pd t4 t3 t2 t1 t0 vdd 0 wakeref
Cload vref 0 2p

.control
set num_threads=1
save v(vref)
tran 20n 226u

* Average the last microsecond of each code
meas tran vref_code0 avg v(vref) from=39u to=40u
meas tran vref_code1 avg v(vref) from=45u to=46u
meas tran vref_code2 avg v(vref) from=51u to=52u
meas tran vref_code3 avg v(vref) from=57u to=58u
meas tran vref_code4 avg v(vref) from=63u to=64u
meas tran vref_code5 avg v(vref) from=69u to=70u
meas tran vref_code6 avg v(vref) from=75u to=76u
meas tran vref_code7 avg v(vref) from=81u to=82u
meas tran vref_code8 avg v(vref) from=87u to=88u
meas tran vref_code9 avg v(vref) from=93u to=94u
meas tran vref_code10 avg v(vref) from=99u to=100u
meas tran vref_code11 avg v(vref) from=105u to=106u
meas tran vref_code12 avg v(vref) from=111u to=112u
meas tran vref_code13 avg v(vref) from=117u to=118u
meas tran vref_code14 avg v(vref) from=123u to=124u
meas tran vref_code15 avg v(vref) from=129u to=130u
meas tran vref_code16 avg v(vref) from=135u to=136u
meas tran vref_code17 avg v(vref) from=141u to=142u
meas tran vref_code18 avg v(vref) from=147u to=148u
meas tran vref_code19 avg v(vref) from=153u to=154u
meas tran vref_code20 avg v(vref) from=159u to=160u
meas tran vref_code21 avg v(vref) from=165u to=166u
meas tran vref_code22 avg v(vref) from=171u to=172u
meas tran vref_code23 avg v(vref) from=177u to=178u
meas tran vref_code24 avg v(vref) from=183u to=184u
meas tran vref_code25 avg v(vref) from=189u to=190u
meas tran vref_code26 avg v(vref) from=195u to=196u
meas tran vref_code27 avg v(vref) from=201u to=202u
meas tran vref_code28 avg v(vref) from=207u to=208u
meas tran vref_code29 avg v(vref) from=213u to=214u
meas tran vref_code30 avg v(vref) from=219u to=220u
meas tran vref_code31 avg v(vref) from=225u to=226u
.endc
.end
