hebdel ota2 common-mode feedback loop gain in both phases
* The loop is broken between CMC and CMG. Middlebrook's double injection gives the exact
* loop gain: a series voltage source (copies v2, v1) and a shunt current source into CMC
* (copies i2, i1), T = (Tv*Ti - 1)/(Tv + Ti + 2). The differential loop stays closed.
* CMC has only capacitors on it, so a source through 100 Mohm gives it the level that the
* switched-capacitor refresh would, VCMB plus the output common-mode error. Switch
* on-resistances are bench estimates: 4 kohm for the NMOS virtual-ground switch, 2 kohm
* for the short across the Cs2 left plates, 1 kohm for the Cd2 reference switch. The
* outputs carry 50 fF each for the comparator input and wiring. The shorted Cs2 left
* plates get 1 Gohm to VCM for a DC level.
* The summing nodes get 2 Mohm, about 1/(fs Cs2), to VCMX plus a twenty-second of the
* differential output. That closes the differential loop at DC with a gain of 11 and
* keeps the summing-node common mode on VCMX, as the Cs2 refresh does. Resistors across
* Ci2 fed the output common mode to the input pair, which turned the CMFB record over
* by 180 degrees at low frequency.

* SUPPLY
* Every copy has its own VCM, VCMX and phase levels behind 100 ohm, so that no
* injection reaches another copy through a shared host node.
vsup vdd 0 {vdd}

* PHASE 2, VOLTAGE INJECTION
xv2 vdd 0 v2_inp v2_inn v2_outp v2_outn v2_vcm v2_ib v2_lo v2_hi v2_hi v2_lo v2_cmc v2_cmg v2_trp v2_trn ota2
bv2vcm v2_vcmh 0 v = 0.5*v(vdd)
rv2vcm v2_vcmh v2_vcm 100
bv2vcmx v2_vcmxh 0 v = 0.21*v(vdd)
rv2vcmx v2_vcmxh v2_vcmx 100
rv2hi v2_hi vdd 100
rv2lo v2_lo 0 100
iv2 vdd v2_ib 1u
rv2ib vdd v2_ib 10meg
vv2a v2_inn v2_sp 0
vv2b v2_inp v2_sn 0
vv2c v2_cmg v2_cmc dc 0 ac 1
xv2cip v2_sp v2_outp cap_cmim w=8.11u l=8.11u m=4
xv2cin v2_sn v2_outn cap_cmim w=8.11u l=8.11u m=4
rv2vgp v2_sp v2_rpp 4k
rv2vgn v2_sn v2_rpn 4k
xv2csp v2_rpp v2_lpp cap_cmim w=8.11u l=8.11u m=2
xv2csn v2_rpn v2_lpn cap_cmim w=8.11u l=8.11u m=2
rv2short v2_lpp v2_lpn 2k
rv2lkp v2_lpp v2_vcm 1g
rv2lkn v2_lpn v2_vcm 1g
xv2cdp v2_rpp v2_ldp cap_cmim w=8.11u l=8.11u m=1
xv2cdn v2_rpn v2_ldn cap_cmim w=8.11u l=8.11u m=1
rv2refp v2_ldp v2_vcm 1k
rv2refn v2_ldn v2_vcm 1k
cv2wp v2_outp 0 50f
cv2wn v2_outn 0 50f
cv2tp v2_trp 0 10f
cv2tn v2_trn 0 10f
bv2bp v2_bph 0 v = 0.21*v(vdd) + (v(v2_outp) - v(v2_outn))/22
bv2bn v2_bnh 0 v = 0.21*v(vdd) - (v(v2_outp) - v(v2_outn))/22
rv2bp v2_bph v2_sp 2meg
rv2bn v2_bnh v2_sn 2meg
bv2cm v2_cmh 0 v = v(xv2.vcmb) + 0.5*(v(v2_outp) + v(v2_outn)) - v(v2_vcm)
rv2cm v2_cmh v2_cmc 100meg

* PHASE 2, CURRENT INJECTION
xi2 vdd 0 i2_inp i2_inn i2_outp i2_outn i2_vcm i2_ib i2_lo i2_hi i2_hi i2_lo i2_cmc i2_cmg i2_trp i2_trn ota2
bi2vcm i2_vcmh 0 v = 0.5*v(vdd)
ri2vcm i2_vcmh i2_vcm 100
bi2vcmx i2_vcmxh 0 v = 0.21*v(vdd)
ri2vcmx i2_vcmxh i2_vcmx 100
ri2hi i2_hi vdd 100
ri2lo i2_lo 0 100
ii2 vdd i2_ib 1u
ri2ib vdd i2_ib 10meg
vi2a i2_inn i2_sp 0
vi2b i2_inp i2_sn 0
vi2f i2_n i2_cmg 0
vi2r i2_n i2_cmc 0
ii2c 0 i2_n dc 0 ac 1
xi2cip i2_sp i2_outp cap_cmim w=8.11u l=8.11u m=4
xi2cin i2_sn i2_outn cap_cmim w=8.11u l=8.11u m=4
ri2vgp i2_sp i2_rpp 4k
ri2vgn i2_sn i2_rpn 4k
xi2csp i2_rpp i2_lpp cap_cmim w=8.11u l=8.11u m=2
xi2csn i2_rpn i2_lpn cap_cmim w=8.11u l=8.11u m=2
ri2short i2_lpp i2_lpn 2k
ri2lkp i2_lpp i2_vcm 1g
ri2lkn i2_lpn i2_vcm 1g
xi2cdp i2_rpp i2_ldp cap_cmim w=8.11u l=8.11u m=1
xi2cdn i2_rpn i2_ldn cap_cmim w=8.11u l=8.11u m=1
ri2refp i2_ldp i2_vcm 1k
ri2refn i2_ldn i2_vcm 1k
ci2wp i2_outp 0 50f
ci2wn i2_outn 0 50f
ci2tp i2_trp 0 10f
ci2tn i2_trn 0 10f
bi2bp i2_bph 0 v = 0.21*v(vdd) + (v(i2_outp) - v(i2_outn))/22
bi2bn i2_bnh 0 v = 0.21*v(vdd) - (v(i2_outp) - v(i2_outn))/22
ri2bp i2_bph i2_sp 2meg
ri2bn i2_bnh i2_sn 2meg
bi2cm i2_cmh 0 v = v(xi2.vcmb) + 0.5*(v(i2_outp) + v(i2_outn)) - v(i2_vcm)
ri2cm i2_cmh i2_cmc 100meg

* PHASE 1, VOLTAGE INJECTION
* Cs2 and Cd2 are off the summing node, and the comparator is the only load.
xv1 vdd 0 v1_inp v1_inn v1_outp v1_outn v1_vcm v1_ib v1_hi v1_lo v1_lo v1_hi v1_cmc v1_cmg v1_trp v1_trn ota2
bv1vcm v1_vcmh 0 v = 0.5*v(vdd)
rv1vcm v1_vcmh v1_vcm 100
bv1vcmx v1_vcmxh 0 v = 0.21*v(vdd)
rv1vcmx v1_vcmxh v1_vcmx 100
rv1hi v1_hi vdd 100
rv1lo v1_lo 0 100
iv1 vdd v1_ib 1u
rv1ib vdd v1_ib 10meg
vv1a v1_inn v1_sp 0
vv1b v1_inp v1_sn 0
vv1c v1_cmg v1_cmc dc 0 ac 1
xv1cip v1_sp v1_outp cap_cmim w=8.11u l=8.11u m=4
xv1cin v1_sn v1_outn cap_cmim w=8.11u l=8.11u m=4
cv1wp v1_outp 0 50f
cv1wn v1_outn 0 50f
cv1tp v1_trp 0 10f
cv1tn v1_trn 0 10f
bv1bp v1_bph 0 v = 0.21*v(vdd) + (v(v1_outp) - v(v1_outn))/22
bv1bn v1_bnh 0 v = 0.21*v(vdd) - (v(v1_outp) - v(v1_outn))/22
rv1bp v1_bph v1_sp 2meg
rv1bn v1_bnh v1_sn 2meg
bv1cm v1_cmh 0 v = v(xv1.vcmb) + 0.5*(v(v1_outp) + v(v1_outn)) - v(v1_vcm)
rv1cm v1_cmh v1_cmc 100meg

* PHASE 1, CURRENT INJECTION
xi1 vdd 0 i1_inp i1_inn i1_outp i1_outn i1_vcm i1_ib i1_hi i1_lo i1_lo i1_hi i1_cmc i1_cmg i1_trp i1_trn ota2
bi1vcm i1_vcmh 0 v = 0.5*v(vdd)
ri1vcm i1_vcmh i1_vcm 100
bi1vcmx i1_vcmxh 0 v = 0.21*v(vdd)
ri1vcmx i1_vcmxh i1_vcmx 100
ri1hi i1_hi vdd 100
ri1lo i1_lo 0 100
ii1 vdd i1_ib 1u
ri1ib vdd i1_ib 10meg
vi1a i1_inn i1_sp 0
vi1b i1_inp i1_sn 0
vi1f i1_n i1_cmg 0
vi1r i1_n i1_cmc 0
ii1c 0 i1_n dc 0 ac 1
xi1cip i1_sp i1_outp cap_cmim w=8.11u l=8.11u m=4
xi1cin i1_sn i1_outn cap_cmim w=8.11u l=8.11u m=4
ci1wp i1_outp 0 50f
ci1wn i1_outn 0 50f
ci1tp i1_trp 0 10f
ci1tn i1_trn 0 10f
bi1bp i1_bph 0 v = 0.21*v(vdd) + (v(i1_outp) - v(i1_outn))/22
bi1bn i1_bnh 0 v = 0.21*v(vdd) - (v(i1_outp) - v(i1_outn))/22
ri1bp i1_bph i1_sp 2meg
ri1bn i1_bnh i1_sn 2meg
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
set wr_singlescale
set wr_vecnames
save v(v2_cmc) v(v2_cmg) i(vi2f) i(vi2r) v(v1_cmc) v(v1_cmg) i(vi1f) i(vi1r)
ac dec 40 10 1g

* RECORDS
let vfwd = v(v2_cmg)
let vret = v(v2_cmc)
let ifwd = i(vi2f)
let iret = i(vi2r)
wrdata phase2.txt vfwd vret ifwd iret
let vfwd = v(v1_cmg)
let vret = v(v1_cmc)
let ifwd = i(vi1f)
let iret = i(vi1r)
wrdata phase1.txt vfwd vret ifwd iret
.endc
.end
