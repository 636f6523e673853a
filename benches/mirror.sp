* mirror ratio: each output held at the reference's drain voltage, its current against the reference's times the design ratio; then with each output 100 mV further from its rail

Vdd vdd 0 {vdd}
Vup up 0 0
Vdown down 0 0

* NMOS 1:4, diode in the cell
Iren14 vdd ren14 25u
Vren14 ren14 gn14 0
Xn14 dn14_1 gn14 0 0 mirror_n1x4
Eon14_1 hn14_1 up gn14 0 1
Von14_1 hn14_1 dn14_1 0

* PMOS 1:1:2:4, diode in the cell
Vrep gp rep 0
Irep rep 0 25u
Xp dp_1 dp_2 dp_3 gp vdd vdd mirror_p1x1x2x4
Eop_1 hp_1 down gp 0 1
Vop_1 dp_1 hp_1 0
Eop_2 hp_2 down gp 0 1
Vop_2 dp_2 hp_2 0
Eop_3 hp_3 down gp 0 1
Vop_3 dp_3 hp_3 0

* NMOS 2:3, gates brought out and tied to the reference drain here
Iren23 vdd ren23 20u
Vren23 ren23 gn23 0
Xn23 gn23 dn23_1 gn23 0 0 mirror_n2x3_gate
Eon23_1 hn23_1 up gn23 0 1
Von23_1 hn23_1 dn23_1 0

.control
set num_threads=1
op
let errors_n14 = i(von14_1) / i(vren14) / 4 - 1
let errors_p = vector(3)
let errors_p[0] = i(vop_1) / i(vrep) / 1 - 1
let errors_p[1] = i(vop_2) / i(vrep) / 2 - 1
let errors_p[2] = i(vop_3) / i(vrep) / 4 - 1
let errors_n23 = i(von23_1) / i(vren23) / 1.5 - 1

let worst_n14 = vecmax(abs(errors_n14)) * 100
let worst_p = vecmax(abs(errors_p)) * 100
let worst_n23 = vecmax(abs(errors_n23)) * 100
echo "ratio_error_pct = $&worst_n14"
echo "ratio_error_pct = $&worst_p"
echo "ratio_error_pct = $&worst_n23"

* Every output drain 100 mV further from its rail: the signed error of each output
alter vup dc = 0.1
alter vdown dc = -0.1
op
let shifted_n14 = (i(von14_1) / i(vren14) / 4 - 1) * 100
let shifted_p1 = (i(vop_1) / i(vrep) / 1 - 1) * 100
let shifted_p2 = (i(vop_2) / i(vrep) / 2 - 1) * 100
let shifted_p3 = (i(vop_3) / i(vrep) / 4 - 1) * 100
let shifted_n23 = (i(von23_1) / i(vren23) / 1.5 - 1) * 100
echo "ratio_error_100mv_pct = $&shifted_n14"
echo "ratio_error_100mv_pct = $&shifted_p1"
echo "ratio_error_100mv_pct = $&shifted_p2"
echo "ratio_error_100mv_pct = $&shifted_p3"
echo "ratio_error_100mv_pct = $&shifted_n23"
.endc
.end
