* headroom: every transistor's VDS less its VDSAT at the operating point and over a 35 MHz swing of 150 mV a side

* The peak is the filter's. Its two tones of 75 mV a side meet at 75 mV, biquad 1's gain of 2 makes 150 mV a side at
* its outputs, and every later output carries that level on.

Vdd vdd 0 {vdd}
Vddb1 vddb1 0 {vdd}
Vddrest vddrest 0 {vdd}
Xbias ibb1 ibrest well vdd 0 bias_ref

* BIQUAD 1 SET
* Inverting at a gain of one through 5 kohm into the rated load, the input common mode held at the output's as in load
Xb1 inpb1 innb1 outpb1 outnb1 xpb1 xnb1 ibb1 vddb1 0 well opamp_b1
Vdrvb1 drvb1 0 dc 0 ac 1 sin(0 0.3 35meg)
Bcmb1 cmrawb1 0 v=(v(outpb1)+v(outnb1))/2
Rcmb1 cmrawb1 cmb1 1e9
Ccmb1 cmb1 0 1
Bdpb1 dpb1 0 v=v(cmb1)+v(drvb1)/2
Bdnb1 dnb1 0 v=v(cmb1)-v(drvb1)/2
Rinpb1 dpb1 innb1 5k
Rinnb1 dnb1 inpb1 5k
Rfpb1 outpb1 innb1 5k
Rfnb1 outnb1 inpb1 5k
Rlb1 outpb1 outnb1 1.5k
Clpb1 outpb1 0 0.6p
Clnb1 outnb1 0 0.6p

* LATER SETS
Xrest inprest innrest outprest outnrest xprest xnrest ibrest vddrest 0 well opamp_rest
Vdrvrest drvrest 0 dc 0 ac 1 sin(0 0.3 35meg)
Bcmrest cmrawrest 0 v=(v(outprest)+v(outnrest))/2
Rcmrest cmrawrest cmrest 1e9
Ccmrest cmrest 0 1
Bdprest dprest 0 v=v(cmrest)+v(drvrest)/2
Bdnrest dnrest 0 v=v(cmrest)-v(drvrest)/2
Rinprest dprest innrest 5k
Rinnrest dnrest inprest 5k
Rfprest outprest innrest 5k
Rfnrest outnrest inprest 5k
Rlrest outprest outnrest 1.5k
Clprest outprest 0 0.6p
Clnrest outnrest 0 0.6p

.control
set num_threads=1
set filetype=ascii

* DRIVE FOR 150 MV A SIDE
* The small-signal gain at 35 MHz sets the drive, and one transient corrects it for the large signal
ac lin 1 35meg 35meg
let drive_b1 = 0.3 / abs(v(outpb1) - v(outnb1))
let drive_rest = 0.3 / abs(v(outprest) - v(outnrest))
set drive_b1 = "$&drive_b1"
set drive_rest = "$&drive_rest"
alter @vdrvb1[sin] = [ 0 $&drive_b1 35meg ]
alter @vdrvrest[sin] = [ 0 $&drive_rest 35meg ]
tran 5p 142.86n 57.14n 20p
let drive_b1 = $drive_b1 * 0.6 / (vecmax(v(outpb1)) - vecmin(v(outpb1)) + vecmax(v(outnb1)) - vecmin(v(outnb1)))
let drive_rest = $drive_rest * 0.6 / (vecmax(v(outprest)) - vecmin(v(outprest)) + vecmax(v(outnrest)) - vecmin(v(outnrest)))
alter @vdrvb1[sin] = [ 0 $&drive_b1 35meg ]
alter @vdrvrest[sin] = [ 0 $&drive_rest 35meg ]

* EVERY TRANSISTOR
* PSP gives a PMOS's vds and vdss as source less drain, so vds - vdss is the margin of either kind
save v(outpb1) v(outnb1) v(outprest) v(outnrest)
save @n.xb1.xmref.nsg13_lv_nmos[vds] @n.xb1.xmref.nsg13_lv_nmos[vdss]
save @n.xb1.xmpref_n.nsg13_lv_nmos[vds] @n.xb1.xmpref_n.nsg13_lv_nmos[vdss]
save @n.xb1.xmpref.nsg13_lv_pmos[vds] @n.xb1.xmpref.nsg13_lv_pmos[vdss]
save @n.xb1.xmshiftp.nsg13_lv_pmos[vds] @n.xb1.xmshiftp.nsg13_lv_pmos[vdss]
save @n.xb1.xmshiftn.nsg13_lv_pmos[vds] @n.xb1.xmshiftn.nsg13_lv_pmos[vdss]
save @n.xb1.xmshsrcp.nsg13_lv_pmos[vds] @n.xb1.xmshsrcp.nsg13_lv_pmos[vdss]
save @n.xb1.xmshsrcn.nsg13_lv_pmos[vds] @n.xb1.xmshsrcn.nsg13_lv_pmos[vdss]
save @n.xb1.xmpairp.nsg13_lv_nmos[vds] @n.xb1.xmpairp.nsg13_lv_nmos[vdss]
save @n.xb1.xmpairn.nsg13_lv_nmos[vds] @n.xb1.xmpairn.nsg13_lv_nmos[vdss]
save @n.xb1.xmtailp.nsg13_lv_nmos[vds] @n.xb1.xmtailp.nsg13_lv_nmos[vdss]
save @n.xb1.xmtailn.nsg13_lv_nmos[vds] @n.xb1.xmtailn.nsg13_lv_nmos[vdss]
save @n.xb1.xmdiodep.nsg13_lv_pmos[vds] @n.xb1.xmdiodep.nsg13_lv_pmos[vdss]
save @n.xb1.xmdioden.nsg13_lv_pmos[vds] @n.xb1.xmdioden.nsg13_lv_pmos[vdss]
save @n.xb1.xmcrossp.nsg13_lv_pmos[vds] @n.xb1.xmcrossp.nsg13_lv_pmos[vdss]
save @n.xb1.xmcrossn.nsg13_lv_pmos[vds] @n.xb1.xmcrossn.nsg13_lv_pmos[vdss]
save @n.xb1.xmfollowp.nsg13_lv_nmos[vds] @n.xb1.xmfollowp.nsg13_lv_nmos[vdss]
save @n.xb1.xmfollown.nsg13_lv_nmos[vds] @n.xb1.xmfollown.nsg13_lv_nmos[vdss]
save @n.xb1.xmsinkp.nsg13_lv_nmos[vds] @n.xb1.xmsinkp.nsg13_lv_nmos[vdss]
save @n.xb1.xmsinkn.nsg13_lv_nmos[vds] @n.xb1.xmsinkn.nsg13_lv_nmos[vdss]
save @n.xrest.xmref.nsg13_lv_nmos[vds] @n.xrest.xmref.nsg13_lv_nmos[vdss]
save @n.xrest.xmpref_n.nsg13_lv_nmos[vds] @n.xrest.xmpref_n.nsg13_lv_nmos[vdss]
save @n.xrest.xmpref.nsg13_lv_pmos[vds] @n.xrest.xmpref.nsg13_lv_pmos[vdss]
save @n.xrest.xmshiftp.nsg13_lv_pmos[vds] @n.xrest.xmshiftp.nsg13_lv_pmos[vdss]
save @n.xrest.xmshiftn.nsg13_lv_pmos[vds] @n.xrest.xmshiftn.nsg13_lv_pmos[vdss]
save @n.xrest.xmshsrcp.nsg13_lv_pmos[vds] @n.xrest.xmshsrcp.nsg13_lv_pmos[vdss]
save @n.xrest.xmshsrcn.nsg13_lv_pmos[vds] @n.xrest.xmshsrcn.nsg13_lv_pmos[vdss]
save @n.xrest.xmpairp.nsg13_lv_nmos[vds] @n.xrest.xmpairp.nsg13_lv_nmos[vdss]
save @n.xrest.xmpairn.nsg13_lv_nmos[vds] @n.xrest.xmpairn.nsg13_lv_nmos[vdss]
save @n.xrest.xmtailp.nsg13_lv_nmos[vds] @n.xrest.xmtailp.nsg13_lv_nmos[vdss]
save @n.xrest.xmtailn.nsg13_lv_nmos[vds] @n.xrest.xmtailn.nsg13_lv_nmos[vdss]
save @n.xrest.xmdiodep.nsg13_lv_pmos[vds] @n.xrest.xmdiodep.nsg13_lv_pmos[vdss]
save @n.xrest.xmdioden.nsg13_lv_pmos[vds] @n.xrest.xmdioden.nsg13_lv_pmos[vdss]
save @n.xrest.xmcrossp.nsg13_lv_pmos[vds] @n.xrest.xmcrossp.nsg13_lv_pmos[vdss]
save @n.xrest.xmcrossn.nsg13_lv_pmos[vds] @n.xrest.xmcrossn.nsg13_lv_pmos[vdss]
save @n.xrest.xmfollowp.nsg13_lv_nmos[vds] @n.xrest.xmfollowp.nsg13_lv_nmos[vdss]
save @n.xrest.xmfollown.nsg13_lv_nmos[vds] @n.xrest.xmfollown.nsg13_lv_nmos[vdss]
save @n.xrest.xmsinkp.nsg13_lv_nmos[vds] @n.xrest.xmsinkp.nsg13_lv_nmos[vdss]
save @n.xrest.xmsinkn.nsg13_lv_nmos[vds] @n.xrest.xmsinkn.nsg13_lv_nmos[vdss]
op
write headroom_op.raw

* Three whole periods after two for settling, kept from the third on
tran 5p 142.86n 57.14n 20p
write headroom_tran.raw
let peak_b1 = (vecmax(v(outpb1)) - vecmin(v(outpb1)) + vecmax(v(outnb1)) - vecmin(v(outnb1))) / 4 * 1000
let peak_rest = (vecmax(v(outprest)) - vecmin(v(outprest)) + vecmax(v(outnrest)) - vecmin(v(outnrest))) / 4 * 1000
echo "peak_mv = $&peak_b1"
echo "peak_mv = $&peak_rest"
.endc
.end
