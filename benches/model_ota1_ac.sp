hebdel model parameters: ota1 gain and input admittance on integrator 1 in phase 2
* The loop is broken at GP and GN as in the ota1 loop benches. The series copy gives the
* OTA gain with its integrating-phase load, the shunt copy the current into GP and GN.
* Two more series copies hold the outputs near +0.55 and -0.55 V differential.

.include loop_copy.inc

vsup vdd 0 {vdd}

* GAIN
xv2 vdd v2_sp v2_sn v2_gp v2_gn v2_cmc v2_cmc v2_outp v2_outn loop_copy phase=2
vv2p v2_gp v2_sp dc 0 ac 0.5
vv2n v2_gn v2_sn dc 0 ac 0.5 180

* INPUT ADMITTANCE
xi2 vdd i2_sp i2_sn i2_gp i2_gn i2_cmc i2_cmc i2_outp i2_outn loop_copy phase=2
vi2rp i2_np i2_sp 0
vi2fp i2_np i2_gp 0
vi2rn i2_nn i2_sn 0
vi2fn i2_nn i2_gn 0
ii2p 0 i2_np dc 0 ac 0.5
ii2n 0 i2_nn dc 0 ac 0.5 180

* GAIN AT THE SWING PEAK
xsp vdd sp_sp sp_sn sp_gp sp_gn sp_cmc sp_cmc sp_outp sp_outn loop_copy phase=2
vspp sp_gp sp_sp dc -25m ac 0.5
vspn sp_gn sp_sn dc 25m ac 0.5 180
xsn vdd sn_sp sn_sn sn_gp sn_gn sn_cmc sn_cmc sn_outp sn_outn loop_copy phase=2
vsnp sn_gp sn_sp dc 25m ac 0.5
vsnn sn_gn sn_sn dc -25m ac 0.5 180

* STARTING POINT
.nodeset v(v2_outp)={0.5*vdd} v(v2_outn)={0.5*vdd} v(i2_outp)={0.5*vdd} v(i2_outn)={0.5*vdd}
.nodeset v(sp_outp)={0.5*vdd + 0.275} v(sp_outn)={0.5*vdd - 0.275}
.nodeset v(sn_outp)={0.5*vdd - 0.275} v(sn_outn)={0.5*vdd + 0.275}
.nodeset v(v2_sp)={0.21*vdd} v(v2_sn)={0.21*vdd} v(i2_sp)={0.21*vdd} v(i2_sn)={0.21*vdd}
.nodeset v(sp_sp)={0.21*vdd} v(sp_sn)={0.21*vdd} v(sn_sp)={0.21*vdd} v(sn_sn)={0.21*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let swing_pos_v = v(sp_outp) - v(sp_outn)
let swing_neg_v = v(sn_outp) - v(sn_outn)
print swing_pos_v swing_neg_v
ac dec 40 10 1g

* The OTA gain is OUTP - OUTN over INP - INN, and INP is GN.
let gain = (v(v2_outp) - v(v2_outn))/(v(v2_gn) - v(v2_gp))
let gain_pos = (v(sp_outp) - v(sp_outn))/(v(sp_gn) - v(sp_gp))
let gain_neg = (v(sn_outp) - v(sn_outn))/(v(sn_gn) - v(sn_gp))
let vin = v(i2_gp) - v(i2_gn)
let iin = i(vi2fp) - i(vi2fn)
wrdata ota_ac.txt gain gain_pos gain_neg vin iin
.endc
.end
