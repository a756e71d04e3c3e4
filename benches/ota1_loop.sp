hebdel ota1 differential loop gain in both phases
* The loop is broken at the OTA inputs. Middlebrook's double injection gives the exact
* loop gain: a series voltage source (copies v2, v1) and a shunt current source (copies
* i2, i1) at the same point, T = (Tv*Ti - 1)/(Tv + Ti + 2). The common-mode loop stays
* closed. Switch on-resistances are bench estimates: 2 kohm for the NMOS virtual-ground
* switch, 500 ohm for the reference switch, 2 kohm through integrator 2 in phase 1.

* SUPPLY
* Every copy has its own VCM, VCMX and phase levels behind 100 ohm, so that no
* injection reaches another copy through a shared host node.
vsup vdd 0 {vdd}

* PHASE 2, VOLTAGE INJECTION
xv2 vdd 0 v2_inp v2_inn v2_outp v2_outn v2_vcm v2_ib v2_lo v2_hi v2_hi v2_lo v2_cmc v2_cmc v2_trp v2_trn ota1
bv2vcm v2_vcmh 0 v = 0.5*v(vdd)
rv2vcm v2_vcmh v2_vcm 100
bv2vcmx v2_vcmxh 0 v = 0.21*v(vdd)
rv2vcmx v2_vcmxh v2_vcmx 100
rv2hi v2_hi vdd 100
rv2lo v2_lo 0 100
iv2 vdd v2_ib 2.5u
rv2ib vdd v2_ib 10meg
vv2a v2_inn v2_sp dc 0 ac 0.5
vv2b v2_inp v2_sn dc 0 ac 0.5 180
xv2cip v2_sp v2_outp cap_cmim w=12.86u l=12.86u m=12
xv2cin v2_sn v2_outn cap_cmim w=12.86u l=12.86u m=12
rv2vgp v2_sp v2_rpp 2k
rv2vgn v2_sn v2_rpn 2k
xv2csp v2_rpp v2_lpp cap_cmim w=12.86u l=12.86u m=3
xv2csn v2_rpn v2_lpn cap_cmim w=12.86u l=12.86u m=3
rv2refp v2_lpp v2_vcm 500
rv2refn v2_lpn v2_vcm 500
cv2wp v2_outp 0 50f
cv2wn v2_outn 0 50f
cv2tp v2_trp 0 10f
cv2tn v2_trn 0 10f
rv2fp v2_sp v2_outp 10g
rv2fn v2_sn v2_outn 10g
rv2gp v2_sp v2_vcmx 100meg
rv2gn v2_sn v2_vcmx 100meg
bv2cm v2_cmh 0 v = v(xv2.vcmb) + 0.5*(v(v2_outp) + v(v2_outn)) - v(v2_vcm)
rv2cm v2_cmh v2_cmc 100meg

* PHASE 2, CURRENT INJECTION
xi2 vdd 0 i2_inp i2_inn i2_outp i2_outn i2_vcm i2_ib i2_lo i2_hi i2_hi i2_lo i2_cmc i2_cmc i2_trp i2_trn ota1
bi2vcm i2_vcmh 0 v = 0.5*v(vdd)
ri2vcm i2_vcmh i2_vcm 100
bi2vcmx i2_vcmxh 0 v = 0.21*v(vdd)
ri2vcmx i2_vcmxh i2_vcmx 100
ri2hi i2_hi vdd 100
ri2lo i2_lo 0 100
ii2 vdd i2_ib 2.5u
ri2ib vdd i2_ib 10meg
vi2a i2_inn i2_sp 0
vi2b i2_inp i2_sn 0
ii2a 0 i2_sp dc 0 ac 0.5
ii2b 0 i2_sn dc 0 ac 0.5 180
xi2cip i2_sp i2_outp cap_cmim w=12.86u l=12.86u m=12
xi2cin i2_sn i2_outn cap_cmim w=12.86u l=12.86u m=12
ri2vgp i2_sp i2_rpp 2k
ri2vgn i2_sn i2_rpn 2k
xi2csp i2_rpp i2_lpp cap_cmim w=12.86u l=12.86u m=3
xi2csn i2_rpn i2_lpn cap_cmim w=12.86u l=12.86u m=3
ri2refp i2_lpp i2_vcm 500
ri2refn i2_lpn i2_vcm 500
ci2wp i2_outp 0 50f
ci2wn i2_outn 0 50f
ci2tp i2_trp 0 10f
ci2tn i2_trn 0 10f
ri2fp i2_sp i2_outp 10g
ri2fn i2_sn i2_outn 10g
ri2gp i2_sp i2_vcmx 100meg
ri2gn i2_sn i2_vcmx 100meg
bi2cm i2_cmh 0 v = v(xi2.vcmb) + 0.5*(v(i2_outp) + v(i2_outn)) - v(i2_vcm)
ri2cm i2_cmh i2_cmc 100meg

* PHASE 1, VOLTAGE INJECTION
* Cs1 sits on VCMX, and integrator 2 samples the output through its input switch.
xv1 vdd 0 v1_inp v1_inn v1_outp v1_outn v1_vcm v1_ib v1_hi v1_lo v1_lo v1_hi v1_cmc v1_cmc v1_trp v1_trn ota1
bv1vcm v1_vcmh 0 v = 0.5*v(vdd)
rv1vcm v1_vcmh v1_vcm 100
bv1vcmx v1_vcmxh 0 v = 0.21*v(vdd)
rv1vcmx v1_vcmxh v1_vcmx 100
rv1hi v1_hi vdd 100
rv1lo v1_lo 0 100
iv1 vdd v1_ib 2.5u
rv1ib vdd v1_ib 10meg
vv1a v1_inn v1_sp dc 0 ac 0.5
vv1b v1_inp v1_sn dc 0 ac 0.5 180
xv1cip v1_sp v1_outp cap_cmim w=12.86u l=12.86u m=12
xv1cin v1_sn v1_outn cap_cmim w=12.86u l=12.86u m=12
rv1s2p v1_outp v1_l2p 2k
rv1s2n v1_outn v1_l2n 2k
xv1cs2p v1_r2p v1_l2p cap_cmim w=8.11u l=8.11u m=2
xv1cs2n v1_r2n v1_l2n cap_cmim w=8.11u l=8.11u m=2
rv1vcp v1_r2p v1_vcmx 2k
rv1vcn v1_r2n v1_vcmx 2k
cv1wp v1_outp 0 50f
cv1wn v1_outn 0 50f
cv1tp v1_trp 0 10f
cv1tn v1_trn 0 10f
rv1fp v1_sp v1_outp 10g
rv1fn v1_sn v1_outn 10g
rv1gp v1_sp v1_vcmx 100meg
rv1gn v1_sn v1_vcmx 100meg
bv1cm v1_cmh 0 v = v(xv1.vcmb) + 0.5*(v(v1_outp) + v(v1_outn)) - v(v1_vcm)
rv1cm v1_cmh v1_cmc 100meg

* PHASE 1, CURRENT INJECTION
xi1 vdd 0 i1_inp i1_inn i1_outp i1_outn i1_vcm i1_ib i1_hi i1_lo i1_lo i1_hi i1_cmc i1_cmc i1_trp i1_trn ota1
bi1vcm i1_vcmh 0 v = 0.5*v(vdd)
ri1vcm i1_vcmh i1_vcm 100
bi1vcmx i1_vcmxh 0 v = 0.21*v(vdd)
ri1vcmx i1_vcmxh i1_vcmx 100
ri1hi i1_hi vdd 100
ri1lo i1_lo 0 100
ii1 vdd i1_ib 2.5u
ri1ib vdd i1_ib 10meg
vi1a i1_inn i1_sp 0
vi1b i1_inp i1_sn 0
ii1a 0 i1_sp dc 0 ac 0.5
ii1b 0 i1_sn dc 0 ac 0.5 180
xi1cip i1_sp i1_outp cap_cmim w=12.86u l=12.86u m=12
xi1cin i1_sn i1_outn cap_cmim w=12.86u l=12.86u m=12
ri1s2p i1_outp i1_l2p 2k
ri1s2n i1_outn i1_l2n 2k
xi1cs2p i1_r2p i1_l2p cap_cmim w=8.11u l=8.11u m=2
xi1cs2n i1_r2n i1_l2n cap_cmim w=8.11u l=8.11u m=2
ri1vcp i1_r2p i1_vcmx 2k
ri1vcn i1_r2n i1_vcmx 2k
ci1wp i1_outp 0 50f
ci1wn i1_outn 0 50f
ci1tp i1_trp 0 10f
ci1tn i1_trn 0 10f
ri1fp i1_sp i1_outp 10g
ri1fn i1_sn i1_outn 10g
ri1gp i1_sp i1_vcmx 100meg
ri1gn i1_sn i1_vcmx 100meg
bi1cm i1_cmh 0 v = v(xi1.vcmb) + 0.5*(v(i1_outp) + v(i1_outn)) - v(i1_vcm)
ri1cm i1_cmh i1_cmc 100meg

* STARTING POINT
* Without it the operating point can fall back to a transient one that leaves the
* copies with every device off.
.nodeset v(v2_outp)={0.5*vdd} v(v2_outn)={0.5*vdd} v(i2_outp)={0.5*vdd} v(i2_outn)={0.5*vdd}
.nodeset v(v1_outp)={0.5*vdd} v(v1_outn)={0.5*vdd} v(i1_outp)={0.5*vdd} v(i1_outn)={0.5*vdd}
.nodeset v(v2_sp)={0.21*vdd} v(v2_sn)={0.21*vdd} v(i2_sp)={0.21*vdd} v(i2_sn)={0.21*vdd}
.nodeset v(v1_sp)={0.21*vdd} v(v1_sn)={0.21*vdd} v(i1_sp)={0.21*vdd} v(i1_sn)={0.21*vdd}

.control
set num_threads=1
ac dec 40 10 1g

* PHASE 2
let tv = -(v(v2_sp) - v(v2_sn))/(v(v2_inn) - v(v2_inp))
let ifwd = -i(vi2a) + i(vi2b)
let ti = (1 - ifwd)/ifwd
let loop2 = (tv*ti - 1)/(tv + ti + 2)
let mag2 = db(loop2)
let ph2 = 180/pi*ph(loop2)
let gain = db((v(v2_outp) - v(v2_outn))/(v(v2_inp) - v(v2_inn)))
meas ac f2 when mag2=0 fall=1
meas ac p2 find ph2 at=f2
meas ac a0 find gain at=10

* PHASE 1
let tv = -(v(v1_sp) - v(v1_sn))/(v(v1_inn) - v(v1_inp))
let ifwd = -i(vi1a) + i(vi1b)
let ti = (1 - ifwd)/ifwd
let loop1 = (tv*ti - 1)/(tv + ti + 2)
let mag1 = db(loop1)
let ph1 = 180/pi*ph(loop1)
meas ac f1 when mag1=0 fall=1
meas ac p1 find ph1 at=f1

* The phase at crossover is taken in (-360, 0] degrees.
let pm2 = 180 + p2 - 360*(p2 gt 0)
let pm1 = 180 + p1 - 360*(p1 gt 0)
let fu = f2/1e6
echo "dc_gain_db = $&a0"
echo "phase_margin_deg = $&pm2"
echo "phase1_margin_deg = $&pm1"
echo "unity_gain_mhz = $&fu"
.endc
.end
