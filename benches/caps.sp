* capacitor arrays: each group's capacitance from its bottom plate to its top plate, driven alone at 10 MHz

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
* Results live in the constant plot, because every ac below opens a plot of its own
setplot const
let omega = 2 * pi * 10e6

* cap_pn_8
setplot const
compose units_pn values 8 8
let caps_pn = vector(2)
foreach g 0 1
  alter vbpn_$g acmag = 1
  ac lin 1 10meg 10meg
  let caps_pn[$g] = imag(i(vtpn_$g)) / omega
  alter vbpn_$g acmag = 0
end
let errors_pn = caps_pn / caps_pn[0] / (units_pn / units_pn[0]) - 1
let worst_pn = vecmax(abs(errors_pn)) * 100
let unit_pn = caps_pn[0] / units_pn[0] * 1e15
echo "ratio_error_pct = $&worst_pn"
echo "unit_ff = $&unit_pn"
print caps_pn

* cap_2x3x4
setplot const
compose units_t3 values 2 3 4
let caps_t3 = vector(3)
foreach g 0 1 2
  alter vbt3_$g acmag = 1
  ac lin 1 10meg 10meg
  let caps_t3[$g] = imag(i(vtt3_$g)) / omega
  alter vbt3_$g acmag = 0
end
let errors_t3 = caps_t3 / caps_t3[0] / (units_t3 / units_t3[0]) - 1
let worst_t3 = vecmax(abs(errors_t3)) * 100
let unit_t3 = caps_t3[0] / units_t3[0] * 1e15
echo "ratio_error_pct = $&worst_t3"
echo "unit_ff = $&unit_t3"
print caps_t3

* cap_4x4x8
setplot const
compose units_w3 values 4 4 8
let caps_w3 = vector(3)
foreach g 0 1 2
  alter vbw3_$g acmag = 1
  ac lin 1 10meg 10meg
  let caps_w3[$g] = imag(i(vtw3_$g)) / omega
  alter vbw3_$g acmag = 0
end
let errors_w3 = caps_w3 / caps_w3[0] / (units_w3 / units_w3[0]) - 1
let worst_w3 = vecmax(abs(errors_w3)) * 100
let unit_w3 = caps_w3[0] / units_w3[0] * 1e15
echo "ratio_error_pct = $&worst_w3"
echo "unit_ff = $&unit_w3"
print caps_w3
.endc
.end
