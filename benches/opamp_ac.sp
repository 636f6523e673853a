* op-amp open-loop ac: each set driven differentially through 1 F, DC closed by 1 Mohm, at the rated load

Vdd vdd 0 {vdd}
Vddb1 vddb1 0 {vdd}
Vddrest vddrest 0 {vdd}
Vd vd 0 dc 0 ac 1
Ep dp 0 vd 0 0.5
En dn 0 vd 0 -0.5
Xbias ibb1 ibrest well vdd 0 bias_ref

* BIQUAD 1 SET
Xb1 inpb1 innb1 outpb1 outnb1 xpb1 xnb1 ibb1 vddb1 0 well opamp_b1
Cipb1 dp inpb1 1
Cinb1 dn innb1 1
Rfpb1 outpb1 innb1 1e6
Rfnb1 outnb1 inpb1 1e6
Rlb1 outpb1 outnb1 1.5k
Clpb1 outpb1 0 0.6p
Clnb1 outnb1 0 0.6p

* LATER SETS
Xrest inprest innrest outprest outnrest xprest xnrest ibrest vddrest 0 well opamp_rest
Ciprest dp inprest 1
Cinrest dn innrest 1
Rfprest outprest innrest 1e6
Rfnrest outnrest inprest 1e6
Rlrest outprest outnrest 1.5k
Clprest outprest 0 0.6p
Clnrest outnrest 0 0.6p

.control
set num_threads=1
op
let idd_b1 = -i(vddb1) * 1000
let idd_rest = -i(vddrest) * 1000
let ocm_b1 = (v(outpb1) + v(outnb1)) / 2
let ocm_rest = (v(outprest) + v(outnrest)) / 2
echo "idd_ma = $&idd_b1"
echo "idd_ma = $&idd_rest"
echo "ocm_v = $&ocm_b1"
echo "ocm_v = $&ocm_rest"

* meas prints each result as 'name = value', which would read as a figure, so its lines go to a file
ac dec 40 1k 20g
foreach set b1 rest
  let gain = v(outp$set) - v(outn$set)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac low_db find gain_db at=1k >> measures.txt
  meas ac unity_hz when gain_db=0 fall=1 >> measures.txt
  meas ac phase_unity find phase_deg when gain_db=0 fall=1 >> measures.txt
  meas ac phase_low find phase_deg at=1k >> measures.txt
  let gbw = unity_hz / 1e9
  let margin = 180 + phase_unity - phase_low
  echo "dc_gain_db = $&low_db"
  echo "gbw_ghz = $&gbw"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
