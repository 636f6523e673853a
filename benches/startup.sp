* startup: the bias block from a supply ramp of 10 ns and from one of 1 ms

* Each copy has its own supply, both at 0 V until 100 ns. The run lasts 29.9 us past the end of the slow ramp, and
* its 20 ns step times the fast copy's settling.

Vfast vddfast 0 pwl(0 0 100n 0 110n {vdd})
Vslow vddslow 0 pwl(0 0 100n 0 1.0001m {vdd})
Xfast ibfast0 ibfast1 wellfast vddfast 0 bias_ref
Xslow ibslow0 ibslow1 wellslow vddslow 0 bias_ref

* OP-AMP IB INPUTS
XMlfast0 ibfast0 ibfast0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
XMlfast1 ibfast1 ibfast1 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
XMlslow0 ibslow0 ibslow0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
XMlslow1 ibslow1 ibslow1 0 0 sg13_lv_nmos w=10u l=0.5u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddfast) v(xfast.rref) v(xfast.sus) v(vddslow) v(xslow.rref) v(xslow.sus)
tran 20n 1.03m 0 20n

* WAVEFORMS FOR THE POST SCRIPT
let vdd_fast = v(vddfast)
let rref_fast = v(xfast.rref)
let sense_fast = v(vddfast) - v(xfast.sus)
let vdd_slow = v(vddslow)
let rref_slow = v(xslow.rref)
let sense_slow = v(vddslow) - v(xslow.sus)
wrdata startup.txt vdd_fast rref_fast sense_fast vdd_slow rref_slow sense_slow
.endc
.end
