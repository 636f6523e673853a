* pair offset: a servo nulls the drain difference, and the gate difference that it needs is the offset

Vdd vdd 0 {vdd}

* NMOS, one row
Xn4 dan4 dbn4 gan4 gbn4 sn4 0 pair_n4
Itailn4 sn4 0 100u
Rlan4 vdd dan4 4k
Rlbn4 vdd dbn4 4k
Vcmn4 cmn4 0 0.75
Egan4 gan4 cmn4 dan4 dbn4 500
Egbn4 gbn4 cmn4 dbn4 dan4 500

* NMOS, two rows
Xn8 dan8 dbn8 gan8 gbn8 sn8 0 pair_n8_2row
Itailn8 sn8 0 200u
Rlan8 vdd dan8 2k
Rlbn8 vdd dbn8 2k
Vcmn8 cmn8 0 0.75
Egan8 gan8 cmn8 dan8 dbn8 500
Egbn8 gbn8 cmn8 dbn8 dan8 500

* NMOS, one row with one A and one B finger at the ends
Xn8e dan8e dbn8e gan8e gbn8e sn8e 0 pair_n8_abbabaab
Itailn8e sn8e 0 100u
Rlan8e vdd dan8e 4k
Rlbn8e vdd dbn8e 4k
Vcmn8e cmn8e 0 0.75
Egan8e gan8e cmn8e dan8e dbn8e 500
Egbn8e gbn8e cmn8e dbn8e dan8e 500

* PMOS, one row, in its own well at vdd
Xp8 dap8 dbp8 gap8 gbp8 sp8 vdd pair_p8
Itailp8 vdd sp8 200u
Rlap8 dap8 0 2k
Rlbp8 dbp8 0 2k
Vcmp8 cmp8 0 0.35
Egap8 gap8 cmp8 dap8 dbp8 500
Egbp8 gbp8 cmp8 dbp8 dap8 500

.control
op
let offset_n4 = abs(v(gan4) - v(gbn4)) * 1000
let offset_n8 = abs(v(gan8) - v(gbn8)) * 1000
let offset_p8 = abs(v(gap8) - v(gbp8)) * 1000
let offset_n8e = abs(v(gan8e) - v(gbn8e)) * 1000
echo "offset_mv = $&offset_n4"
echo "offset_mv = $&offset_n8"
echo "offset_mv = $&offset_p8"
echo "offset_mv = $&offset_n8e"
.endc
.end
