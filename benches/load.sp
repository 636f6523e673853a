* load loop gain: each set held balanced by a bench servo, current injected into XP and XN in phase, then in antiphase

* The servo pulls INP down and INN up as XP - XN rises, through a pole near 1e-10 Hz, so it balances the first stage
* at DC and is open at 1 kHz. The inputs' common mode follows the outputs' through the same pole, as the filter's
* network holds it.

Vdd vdd 0 {vdd}
Vddb1 vddb1 0 {vdd}
Vddrest vddrest 0 {vdd}
Xbias ibb1 ibrest well vdd 0 bias_ref

* BIQUAD 1 SET
Xb1 inpb1 innb1 outpb1 outnb1 xpb1 xnb1 ibb1 vddb1 0 well opamp_b1
Esrvb1 srvrawb1 0 xpb1 xnb1 1000
Rsrvb1 srvrawb1 srvb1 1e9
Csrvb1 srvb1 0 1
Bcmb1 cmrawb1 0 v=(v(outpb1)+v(outnb1))/2
Rcmb1 cmrawb1 cmb1 1e9
Ccmb1 cmb1 0 1
Binpb1 inpb1 0 v=v(cmb1)-v(srvb1)/2
Binnb1 innb1 0 v=v(cmb1)+v(srvb1)/2
Ipb1 0 xpb1 dc 0 ac 1u
Inb1 0 xnb1 dc 0 ac 1u

* LATER SETS
Xrest inprest innrest outprest outnrest xprest xnrest ibrest vddrest 0 well opamp_rest
Esrvrest srvrawrest 0 xprest xnrest 1000
Rsrvrest srvrawrest srvrest 1e9
Csrvrest srvrest 0 1
Bcmrest cmrawrest 0 v=(v(outprest)+v(outnrest))/2
Rcmrest cmrawrest cmrest 1e9
Ccmrest cmrest 0 1
Binprest inprest 0 v=v(cmrest)-v(srvrest)/2
Binnrest innrest 0 v=v(cmrest)+v(srvrest)/2
Iprest 0 xprest dc 0 ac 1u
Inrest 0 xnrest dc 0 ac 1u

.control
set num_threads=1
op

* IN PHASE
ac lin 1 1k 1k
let yc_b1 = real(2u / (v(xpb1) + v(xnb1))) * 1000
let yc_rest = real(2u / (v(xprest) + v(xnrest))) * 1000
set yc_b1 = "$&yc_b1"
set yc_rest = "$&yc_rest"

* IN ANTIPHASE
alter @inb1[acphase] = 180
alter @inrest[acphase] = 180
ac lin 1 1k 1k
let yc_b1 = $yc_b1
let yc_rest = $yc_rest
let yd_b1 = real(2u / (v(xpb1) - v(xnb1))) * 1000
let yd_rest = real(2u / (v(xprest) - v(xnrest))) * 1000

* LOOP GAIN
* Each admittance is a real part, never a magnitude, so that a negative Yd keeps its sign and reads as a loop gain
* above one. Where Yc + Yd is not positive the formula means nothing, so the run ends in an error.
let total_b1 = yc_b1 + yd_b1
let total_rest = yc_rest + yd_rest
if total_b1 <= 0 | total_rest <= 0
  echo "Error: Yc + Yd is not positive, so the admittances give no loop gain"
  quit 1
end
let loop_b1 = (yc_b1 - yd_b1) / total_b1
let loop_rest = (yc_rest - yd_rest) / total_rest
echo "loop_gain = $&loop_b1"
echo "loop_gain = $&loop_rest"
echo "yc_ms = $&yc_b1"
echo "yc_ms = $&yc_rest"
echo "yd_ms = $&yd_b1"
echo "yd_ms = $&yd_rest"
.endc
.end
