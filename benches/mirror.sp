* mirror ratio: each output held at the reference's drain voltage, its current against the reference's times the design ratio

Vdd vdd 0 {vdd}

* NMOS 1:4, diode in the cell
Iren14 vdd ren14 25u
Vren14 ren14 gn14 0
Xn14 dn14_1 gn14 0 0 mirror_n1x4
Eon14_1 hn14_1 0 gn14 0 1
Von14_1 hn14_1 dn14_1 0

* PMOS 1:1:2:4, diode in the cell
Vrep gp rep 0
Irep rep 0 25u
Xp dp_1 dp_2 dp_3 gp vdd vdd mirror_p1x1x2x4
Eop_1 hp_1 0 gp 0 1
Vop_1 dp_1 hp_1 0
Eop_2 hp_2 0 gp 0 1
Vop_2 dp_2 hp_2 0
Eop_3 hp_3 0 gp 0 1
Vop_3 dp_3 hp_3 0

* NMOS 2:3, gates brought out and tied to the reference drain here
Iren23 vdd ren23 20u
Vren23 ren23 gn23 0
Xn23 gn23 dn23_1 gn23 0 0 mirror_n2x3_gate
Eon23_1 hn23_1 0 gn23 0 1
Von23_1 hn23_1 dn23_1 0

.control
op

let errors_n14 = vector(1)
let errors_n14[0] = i(von14_1) / i(vren14) / 4 - 1
let worst_n14 = vecmax(abs(errors_n14)) * 100
echo "ratio_error_pct = $&worst_n14"

let errors_p = vector(3)
let errors_p[0] = i(vop_1) / i(vrep) / 1 - 1
let errors_p[1] = i(vop_2) / i(vrep) / 2 - 1
let errors_p[2] = i(vop_3) / i(vrep) / 4 - 1
let worst_p = vecmax(abs(errors_p)) * 100
echo "ratio_error_pct = $&worst_p"

let errors_n23 = vector(1)
let errors_n23[0] = i(von23_1) / i(vren23) / 1.5 - 1
let worst_n23 = vecmax(abs(errors_n23)) * 100
echo "ratio_error_pct = $&worst_n23"
.endc
.end
