* Ladder steps around the mid code
.include ../netlist/ladder.spice

* Supply, PD low
Vdd vdd 0 {vdd}

* One ladder for each code, 4.6 uA into TOP
I15 0 top15 4.6u
X15 top15 vref15 0 vdd vdd vdd vdd 0 vdd 0 ladder
I16 0 top16 4.6u
X16 top16 vref16 0 0 0 0 0 vdd vdd 0 ladder
I17 0 top17 4.6u
X17 top17 vref17 0 vdd 0 0 0 vdd vdd 0 ladder

.control
set num_threads=1
op

* Steps as a fraction of the mean unit drop of this string
* Take the unit from TOP over all 246 units, because the res_high_po corners and the
* temperature move the drawn 568.6 ohm by 10 to 12 percent at ss and ff.
let nominal = v(top16) / 246
let unit_mv = nominal * 1e3
print unit_mv
let step_15_16 = (v(vref16) - v(vref15)) / nominal
let step_16_17 = (v(vref17) - v(vref16)) / nominal
print step_15_16 step_16_17

* Report the step furthest from one unit
let step_ratio = step_15_16
if abs(step_16_17 - 1) > abs(step_15_16 - 1)
  let step_ratio = step_16_17
end
let vref16_mv = v(vref16) * 1e3
print step_ratio vref16_mv
.endc
.end
