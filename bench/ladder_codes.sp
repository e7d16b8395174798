* Trim ladder code sweep

.include ../netlist/ladder.spice

* Supply and output branch
Vdd vdd 0 {vdd}
Iout 0 top 4.6u

Xladder top vref pd t0 t1 t2 t3 t4 vdd 0 ladder
Cload vref 0 2p

* Trim bits, code 0 to 31 at 10 us a code
Vt0 t0_drive 0 PWL(0 0
+ 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0
+ 50u 0 50.001u {vdd} 60u {vdd} 60.001u 0 70u 0 70.001u {vdd} 80u {vdd} 80.001u 0
+ 90u 0 90.001u {vdd} 100u {vdd} 100.001u 0 110u 0 110.001u {vdd} 120u {vdd} 120.001u 0
+ 130u 0 130.001u {vdd} 140u {vdd} 140.001u 0 150u 0 150.001u {vdd} 160u {vdd} 160.001u 0
+ 170u 0 170.001u {vdd} 180u {vdd} 180.001u 0 190u 0 190.001u {vdd} 200u {vdd} 200.001u 0
+ 210u 0 210.001u {vdd} 220u {vdd} 220.001u 0 230u 0 230.001u {vdd} 240u {vdd} 240.001u 0
+ 250u 0 250.001u {vdd} 260u {vdd} 260.001u 0 270u 0 270.001u {vdd} 280u {vdd} 280.001u 0
+ 290u 0 290.001u {vdd} 300u {vdd} 300.001u 0 310u 0 310.001u {vdd})
Rt0 t0_drive t0 1k
Vt1 t1_drive 0 PWL(0 0
+ 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd} 80u {vdd} 80.001u 0
+ 100u 0 100.001u {vdd} 120u {vdd} 120.001u 0 140u 0 140.001u {vdd} 160u {vdd} 160.001u 0
+ 180u 0 180.001u {vdd} 200u {vdd} 200.001u 0 220u 0 220.001u {vdd} 240u {vdd} 240.001u 0
+ 260u 0 260.001u {vdd} 280u {vdd} 280.001u 0 300u 0 300.001u {vdd})
Rt1 t1_drive t1 1k
Vt2 t2_drive 0 PWL(0 0
+ 40u 0 40.001u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 160u {vdd} 160.001u 0
+ 200u 0 200.001u {vdd} 240u {vdd} 240.001u 0 280u 0 280.001u {vdd})
Rt2 t2_drive t2 1k
Vt3 t3_drive 0 PWL(0 0
+ 80u 0 80.001u {vdd} 160u {vdd} 160.001u 0 240u 0 240.001u {vdd})
Rt3 t3_drive t3 1k
Vt4 t4_drive 0 PWL(0 0
+ 160u 0 160.001u {vdd})
Rt4 t4_drive t4 1k

* Power-down after code 31
Vpd pd_drive 0 PWL(0 0 320u 0 320.001u {vdd})
Rpd pd_drive pd 1k

* Tighten reltol because the default leaves a 16 uV numerical drift on the 2.6 mV steps
.option reltol=1e-4

.control
set num_threads=1
save v(vref) i(vdd)
tran 10n 340u 0 20n

* Measure the code-16 level and power-down state
meas tran vref_code16 find v(vref) at=169.9u
meas tran vref_pd find v(vref) at=339.9u
meas tran idd_pd avg i(vdd) from=330u to=340u
let idd_pd_na = -1e9 * idd_pd
print idd_pd_na

* Sample every code 100 ns before the next edge
linearize v(vref)
let settled = vector(32)
let code = 0
while code < 32
  let index = (code + 1) * 1000 - 10
  let settled[code] = v(vref)[index]
  let code = code + 1
end

* Report the smallest and largest step
let steps = settled[1,31] - settled[0,30]
let step_min_pct = 100 * vecmin(steps) / settled[16]
let step_max_pct = 100 * vecmax(steps) / settled[16]
print step_min_pct step_max_pct
.endc

.end
