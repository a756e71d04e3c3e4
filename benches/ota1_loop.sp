hebdel ota1 differential loop gain on integrator 1 in both phases
* The loop is broken between the summing nodes and the OTA inputs of integrator 1.
* Middlebrook's double injection combines a series voltage source (copies v2, v1) and a
* shunt current source (copies i2, i1) at the same point. Two more phase-2 copies hold
* the outputs near +0.55 and -0.55 V differential, the integrator-1 peak at -6 dBFS, with
* a 50 mV source in the loop, which the DC gain of 11 of the bleeds multiplies.

.include loop_copy.inc

vsup vdd 0 {vdd}

* PHASE 2, VOLTAGE INJECTION
xv2 vdd v2_sp v2_sn v2_gp v2_gn v2_cmc v2_cmc v2_outp v2_outn loop_copy phase=2
vv2p v2_gp v2_sp dc 0 ac 0.5
vv2n v2_gn v2_sn dc 0 ac 0.5 180

* PHASE 2, CURRENT INJECTION
xi2 vdd i2_sp i2_sn i2_gp i2_gn i2_cmc i2_cmc i2_outp i2_outn loop_copy phase=2
vi2rp i2_np i2_sp 0
vi2fp i2_np i2_gp 0
vi2rn i2_nn i2_sn 0
vi2fn i2_nn i2_gn 0
ii2p 0 i2_np dc 0 ac 0.5
ii2n 0 i2_nn dc 0 ac 0.5 180

* PHASE 1, VOLTAGE INJECTION
xv1 vdd v1_sp v1_sn v1_gp v1_gn v1_cmc v1_cmc v1_outp v1_outn loop_copy phase=1
vv1p v1_gp v1_sp dc 0 ac 0.5
vv1n v1_gn v1_sn dc 0 ac 0.5 180

* PHASE 1, CURRENT INJECTION
xi1 vdd i1_sp i1_sn i1_gp i1_gn i1_cmc i1_cmc i1_outp i1_outn loop_copy phase=1
vi1rp i1_np i1_sp 0
vi1fp i1_np i1_gp 0
vi1rn i1_nn i1_sn 0
vi1fn i1_nn i1_gn 0
ii1p 0 i1_np dc 0 ac 0.5
ii1n 0 i1_nn dc 0 ac 0.5 180

* PHASE 2 AT THE SWING PEAK
xsp vdd sp_sp sp_sn sp_gp sp_gn sp_cmc sp_cmc sp_outp sp_outn loop_copy phase=2
vspp sp_gp sp_sp dc -25m ac 0.5
vspn sp_gn sp_sn dc 25m ac 0.5 180
xsn vdd sn_sp sn_sn sn_gp sn_gn sn_cmc sn_cmc sn_outp sn_outn loop_copy phase=2
vsnp sn_gp sn_sp dc 25m ac 0.5
vsnn sn_gn sn_sn dc -25m ac 0.5 180

* STARTING POINT
* Without it the operating point can fall back to a transient one that leaves the
* copies with every device off.
.nodeset v(v2_outp)={0.5*vdd} v(v2_outn)={0.5*vdd} v(i2_outp)={0.5*vdd} v(i2_outn)={0.5*vdd}
.nodeset v(v1_outp)={0.5*vdd} v(v1_outn)={0.5*vdd} v(i1_outp)={0.5*vdd} v(i1_outn)={0.5*vdd}
.nodeset v(sp_outp)={0.5*vdd + 0.275} v(sp_outn)={0.5*vdd - 0.275}
.nodeset v(sn_outp)={0.5*vdd - 0.275} v(sn_outn)={0.5*vdd + 0.275}
.nodeset v(v2_sp)={0.21*vdd} v(v2_sn)={0.21*vdd} v(i2_sp)={0.21*vdd} v(i2_sn)={0.21*vdd}
.nodeset v(v1_sp)={0.21*vdd} v(v1_sn)={0.21*vdd} v(i1_sp)={0.21*vdd} v(i1_sn)={0.21*vdd}
.nodeset v(sp_sp)={0.21*vdd} v(sp_sn)={0.21*vdd} v(sn_sp)={0.21*vdd} v(sn_sn)={0.21*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let swing_pos_v = v(sp_outp) - v(sp_outn)
let swing_neg_v = v(sn_outp) - v(sn_outn)
print swing_pos_v swing_neg_v

save v(v2_sp) v(v2_sn) v(v2_gp) v(v2_gn) v(v2_outp) v(v2_outn)
+ i(vi2fp) i(vi2fn) i(vi2rp) i(vi2rn)
+ v(v1_sp) v(v1_sn) v(v1_gp) v(v1_gn)
+ i(vi1fp) i(vi1fn) i(vi1rp) i(vi1rn)
+ v(sp_gp) v(sp_gn) v(sp_outp) v(sp_outn) v(sn_gp) v(sn_gn) v(sn_outp) v(sn_outn)
ac dec 40 10 1g

* RECORDS
* The OTA gain is OUTP - OUTN over INP - INN, and INP is GN.
let vfwd = v(v2_gp) - v(v2_gn)
let vret = v(v2_sp) - v(v2_sn)
let ifwd = i(vi2fp) - i(vi2fn)
let iret = i(vi2rp) - i(vi2rn)
let gain = (v(v2_outp) - v(v2_outn))/(v(v2_gn) - v(v2_gp))
let gain_pos = (v(sp_outp) - v(sp_outn))/(v(sp_gn) - v(sp_gp))
let gain_neg = (v(sn_outp) - v(sn_outn))/(v(sn_gn) - v(sn_gp))
wrdata phase2.txt vfwd vret ifwd iret gain gain_pos gain_neg
let vfwd = v(v1_gp) - v(v1_gn)
let vret = v(v1_sp) - v(v1_sn)
let ifwd = i(vi1fp) - i(vi1fn)
let iret = i(vi1rp) - i(vi1rn)
wrdata phase1.txt vfwd vret ifwd iret
.endc
.end
