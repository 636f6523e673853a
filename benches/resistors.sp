* resistor arrays: each leg's resistance with a test current in that leg alone, and each switch's on-resistance with its source at 0.25 V

* KLU solves these large linear networks about ten times faster than the default solver
.option klu

Vdd vdd 0 {vdd}
Vcm cm 0 0.25
Voff off 0 0

* res_fixed_5: one leg from the common mode, with the test current throughout
Xf cm bf 0 res_fixed_5
If 0 bf 10u

* res_r3_8leg: legs with every switch off, the joined end on the common mode
Xlr3 cm cm tlr3_0 tlr3_1 tlr3_2 tlr3_3 tlr3_4 tlr3_5 tlr3_6 tlr3_7 off off off off off off off off 0 res_r3_8leg
Ilr3_0 0 tlr3_0 0
Ilr3_1 0 tlr3_1 0
Ilr3_2 0 tlr3_2 0
Ilr3_3 0 tlr3_3 0
Ilr3_4 0 tlr3_4 0
Ilr3_5 0 tlr3_5 0
Ilr3_6 0 tlr3_6 0
Ilr3_7 0 tlr3_7 0

* res_r3_8leg: switches, the joined end held only by a bench resistor
Xsr3 asr3 cm tsr3_0 tsr3_1 tsr3_2 tsr3_3 tsr3_4 tsr3_5 tsr3_6 tsr3_7 gsr3_0 gsr3_1 gsr3_2 gsr3_3 gsr3_4 gsr3_5 gsr3_6 gsr3_7 0 res_r3_8leg
Rasr3 asr3 cm 1G
Vgsr3_0 gsr3_0 0 0
Vgsr3_1 gsr3_1 0 0
Vgsr3_2 gsr3_2 0 0
Vgsr3_3 gsr3_3 0 0
Vgsr3_4 gsr3_4 0 0
Vgsr3_5 gsr3_5 0 0
Vgsr3_6 gsr3_6 0 0
Vgsr3_7 gsr3_7 0 0
Isr3_0 0 tsr3_0 0
Isr3_1 0 tsr3_1 0
Isr3_2 0 tsr3_2 0
Isr3_3 0 tsr3_3 0
Isr3_4 0 tsr3_4 0
Isr3_5 0 tsr3_5 0
Isr3_6 0 tsr3_6 0
Isr3_7 0 tsr3_7 0

* res_r4_8leg: legs with every switch off, the joined end on the common mode
Xlr4 cm cm tlr4_0 tlr4_1 tlr4_2 tlr4_3 tlr4_4 tlr4_5 tlr4_6 tlr4_7 off off off off off off off off 0 res_r4_8leg
Ilr4_0 0 tlr4_0 0
Ilr4_1 0 tlr4_1 0
Ilr4_2 0 tlr4_2 0
Ilr4_3 0 tlr4_3 0
Ilr4_4 0 tlr4_4 0
Ilr4_5 0 tlr4_5 0
Ilr4_6 0 tlr4_6 0
Ilr4_7 0 tlr4_7 0

* res_r4_8leg: switches, the joined end held only by a bench resistor
Xsr4 asr4 cm tsr4_0 tsr4_1 tsr4_2 tsr4_3 tsr4_4 tsr4_5 tsr4_6 tsr4_7 gsr4_0 gsr4_1 gsr4_2 gsr4_3 gsr4_4 gsr4_5 gsr4_6 gsr4_7 0 res_r4_8leg
Rasr4 asr4 cm 1G
Vgsr4_0 gsr4_0 0 0
Vgsr4_1 gsr4_1 0 0
Vgsr4_2 gsr4_2 0 0
Vgsr4_3 gsr4_3 0 0
Vgsr4_4 gsr4_4 0 0
Vgsr4_5 gsr4_5 0 0
Vgsr4_6 gsr4_6 0 0
Vgsr4_7 gsr4_7 0 0
Isr4_0 0 tsr4_0 0
Isr4_1 0 tsr4_1 0
Isr4_2 0 tsr4_2 0
Isr4_3 0 tsr4_3 0
Isr4_4 0 tsr4_4 0
Isr4_5 0 tsr4_5 0
Isr4_6 0 tsr4_6 0
Isr4_7 0 tsr4_7 0

.control
set num_threads=1
* Results live in the constant plot, because every op below opens a plot of its own
op
let fixed = (v(bf) - v(cm)) / 10e-6
echo "leg_ohm = $&fixed"
setplot const
let vdd_on = op1.v(vdd)
let itest = 10e-6

* res_r3_8leg
setplot const
compose units_r3 values 20 23 26 30 34 39 45 52
let legs_r3 = vector(8)
let switches_r3 = vector(8)
foreach leg 0 1 2 3 4 5 6 7
  alter ilr3_$leg dc = $&itest
  alter vgsr3_$leg dc = $&vdd_on
  alter isr3_$leg dc = $&itest
  op
  let legs_r3[$leg] = (v(tlr3_$leg) - v(cm)) / itest
  let switches_r3[$leg] = (v(tsr3_$leg) - v(cm)) / itest
  alter ilr3_$leg dc = 0
  alter vgsr3_$leg dc = 0
  alter isr3_$leg dc = 0
end
let errors_r3 = legs_r3 / legs_r3[0] / (units_r3 / units_r3[0]) - 1
let worst_r3 = vecmax(abs(errors_r3)) * 100
let switch_r3 = vecmax(switches_r3)
let first_r3 = legs_r3[0]
echo "ratio_error_pct = $&worst_r3"
echo "switch_ohm = $&switch_r3"
echo "leg_ohm = $&first_r3"
print legs_r3 switches_r3

* res_r4_8leg
setplot const
compose units_r4 values 28 30 32 34 37 39 42 45
let legs_r4 = vector(8)
let switches_r4 = vector(8)
foreach leg 0 1 2 3 4 5 6 7
  alter ilr4_$leg dc = $&itest
  alter vgsr4_$leg dc = $&vdd_on
  alter isr4_$leg dc = $&itest
  op
  let legs_r4[$leg] = (v(tlr4_$leg) - v(cm)) / itest
  let switches_r4[$leg] = (v(tsr4_$leg) - v(cm)) / itest
  alter ilr4_$leg dc = 0
  alter vgsr4_$leg dc = 0
  alter isr4_$leg dc = 0
end
let errors_r4 = legs_r4 / legs_r4[0] / (units_r4 / units_r4[0]) - 1
let worst_r4 = vecmax(abs(errors_r4)) * 100
let switch_r4 = vecmax(switches_r4)
let first_r4 = legs_r4[0]
echo "ratio_error_pct = $&worst_r4"
echo "switch_ohm = $&switch_r4"
echo "leg_ohm = $&first_r4"
print legs_r4 switches_r4
.endc
.end
