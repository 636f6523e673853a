* load gm ratio: gm of each cross-coupled load device over the diode's on the same node, in the balanced bench of load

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
let ratio_b1_p = @n.xb1.xmcrossp.nsg13_lv_pmos[gm] / @n.xb1.xmdiodep.nsg13_lv_pmos[gm]
let ratio_b1_n = @n.xb1.xmcrossn.nsg13_lv_pmos[gm] / @n.xb1.xmdioden.nsg13_lv_pmos[gm]
let ratio_rest_p = @n.xrest.xmcrossp.nsg13_lv_pmos[gm] / @n.xrest.xmdiodep.nsg13_lv_pmos[gm]
let ratio_rest_n = @n.xrest.xmcrossn.nsg13_lv_pmos[gm] / @n.xrest.xmdioden.nsg13_lv_pmos[gm]
echo "gm_ratio = $&ratio_b1_p"
echo "gm_ratio = $&ratio_b1_n"
echo "gm_ratio = $&ratio_rest_p"
echo "gm_ratio = $&ratio_rest_n"
.endc
.end
