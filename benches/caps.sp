* capacitor arrays: each group's capacitance from its bottom plate to its top plate, driven alone at 10 MHz, and its coupling to the other groups' top plates

* Every plate sits on a source at 0.25 V, so a group's top current is that of its own capacitor and its wiring
Vcm cm 0 0.25

* cap_pn_8: groups 8 8
Xpn tpn_0 bpn_0 tpn_1 bpn_1 0 cap_pn_8
Vtpn_0 tpn_0 cm 0
Vtpn_1 tpn_1 cm 0
Vbpn_0 bpn_0 cm 0 ac 0
Vbpn_1 bpn_1 cm 0 ac 0

* cap_2x3x4: groups 2 3 4
Xt3 tt3_0 bt3_0 tt3_1 bt3_1 tt3_2 bt3_2 0 cap_2x3x4
Vtt3_0 tt3_0 cm 0
Vtt3_1 tt3_1 cm 0
Vtt3_2 tt3_2 cm 0
Vbt3_0 bt3_0 cm 0 ac 0
Vbt3_1 bt3_1 cm 0 ac 0
Vbt3_2 bt3_2 cm 0 ac 0

* cap_4x4x8: groups 4 4 8
Xw3 tw3_0 bw3_0 tw3_1 bw3_1 tw3_2 bw3_2 0 cap_4x4x8
Vtw3_0 tw3_0 cm 0
Vtw3_1 tw3_1 cm 0
Vtw3_2 tw3_2 cm 0
Vbw3_0 bw3_0 cm 0 ac 0
Vbw3_1 bw3_1 cm 0 ac 0
Vbw3_2 bw3_2 cm 0 ac 0

.control
set num_threads=1
* Results live in the constant plot, because every ac below opens a plot of its own
setplot const
let omega = 2 * pi * 10e6

* cap_pn_8
setplot const
compose units_pn values 8 8
let caps_pn = vector(2)
let cross_pn = vector(2)
foreach g 0 1
  alter vbpn_$g acmag = 1
  ac lin 1 10meg 10meg
  let caps_pn[$g] = imag(i(vtpn_$g)) / omega
  let cross_pn[$g] = (imag(i(vtpn_0)) + imag(i(vtpn_1))) / omega / caps_pn[$g] - 1
  alter vbpn_$g acmag = 0
end
let errors_pn = caps_pn / caps_pn[0] / (units_pn / units_pn[0]) - 1
let worst_pn = vecmax(abs(errors_pn)) * 100
let unit_pn = caps_pn[0] / units_pn[0] * 1e15
echo "ratio_error_pct = $&worst_pn"
let coupled_pn = vecmax(abs(cross_pn)) * 100
echo "unit_ff = $&unit_pn"
echo "cross_pct = $&coupled_pn"
print caps_pn cross_pn

* cap_2x3x4
setplot const
compose units_t3 values 2 3 4
let caps_t3 = vector(3)
let cross_t3 = vector(3)
foreach g 0 1 2
  alter vbt3_$g acmag = 1
  ac lin 1 10meg 10meg
  let caps_t3[$g] = imag(i(vtt3_$g)) / omega
  let cross_t3[$g] = (imag(i(vtt3_0)) + imag(i(vtt3_1)) + imag(i(vtt3_2))) / omega / caps_t3[$g] - 1
  alter vbt3_$g acmag = 0
end
let errors_t3 = caps_t3 / caps_t3[0] / (units_t3 / units_t3[0]) - 1
let worst_t3 = vecmax(abs(errors_t3)) * 100
let unit_t3 = caps_t3[0] / units_t3[0] * 1e15
echo "ratio_error_pct = $&worst_t3"
let coupled_t3 = vecmax(abs(cross_t3)) * 100
echo "unit_ff = $&unit_t3"
echo "cross_pct = $&coupled_t3"
print caps_t3 cross_t3

* cap_4x4x8
setplot const
compose units_w3 values 4 4 8
let caps_w3 = vector(3)
let cross_w3 = vector(3)
foreach g 0 1 2
  alter vbw3_$g acmag = 1
  ac lin 1 10meg 10meg
  let caps_w3[$g] = imag(i(vtw3_$g)) / omega
  let cross_w3[$g] = (imag(i(vtw3_0)) + imag(i(vtw3_1)) + imag(i(vtw3_2))) / omega / caps_w3[$g] - 1
  alter vbw3_$g acmag = 0
end
let errors_w3 = caps_w3 / caps_w3[0] / (units_w3 / units_w3[0]) - 1
let worst_w3 = vecmax(abs(errors_w3)) * 100
let unit_w3 = caps_w3[0] / units_w3[0] * 1e15
echo "ratio_error_pct = $&worst_w3"
let coupled_w3 = vecmax(abs(cross_w3)) * 100
echo "unit_ff = $&unit_w3"
echo "cross_pct = $&coupled_w3"
print caps_w3 cross_w3
.endc
.end
