hebdel model parameters: ota2 gain, input admittance and slewing in phase 2
* The loads are those of the ota2 loop bench in phase 2 (its bench estimates of the switch
* resistances, 50 fF of comparator input and wiring on each output). The series copy gives
* the gain in AC and, in the transient, the output slewing after a 0.5 V differential step
* at the OTA input, first up and then down. The shunt copy gives the current into the inputs.

vsup vdd 0 {vdd}
* PHASE 2, VOLTAGE INJECTION
xv2 vdd 0 v2_inp v2_inn v2_outp v2_outn v2_vcm v2_ib v2_lo v2_hi v2_hi v2_lo v2_cmc v2_cmc v2_trp v2_trn ota2
bv2vcm v2_vcmh 0 v = 0.5*v(vdd)
rv2vcm v2_vcmh v2_vcm 100
bv2vcmx v2_vcmxh 0 v = 0.21*v(vdd)
rv2vcmx v2_vcmxh v2_vcmx 100
rv2hi v2_hi vdd 100
rv2lo v2_lo 0 100
iv2 vdd v2_ib 1u
rv2ib vdd v2_ib 10meg
vv2a v2_inn v2_sp dc 0 ac 0.5 pulse(0 0.25 100n 5n 5n 1u 2.2u)
vv2b v2_inp v2_sn dc 0 ac 0.5 180 pulse(0 -0.25 100n 5n 5n 1u 2.2u)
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
xi2 vdd 0 i2_inp i2_inn i2_outp i2_outn i2_vcm i2_ib i2_lo i2_hi i2_hi i2_lo i2_cmc i2_cmc i2_trp i2_trn ota2
bi2vcm i2_vcmh 0 v = 0.5*v(vdd)
ri2vcm i2_vcmh i2_vcm 100
bi2vcmx i2_vcmxh 0 v = 0.21*v(vdd)
ri2vcmx i2_vcmxh i2_vcmx 100
ri2hi i2_hi vdd 100
ri2lo i2_lo 0 100
ii2 vdd i2_ib 1u
ri2ib vdd i2_ib 10meg
vi2fp i2_np i2_inn 0
vi2rp i2_np i2_sp 0
vi2fn i2_nn i2_inp 0
vi2rn i2_nn i2_sn 0
ii2p 0 i2_np dc 0 ac 0.5
ii2n 0 i2_nn dc 0 ac 0.5 180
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 10 1g
let gain = (v(v2_outp) - v(v2_outn))/(v(v2_inp) - v(v2_inn))
let vin = v(i2_inp) - v(i2_inn)
let iin = i(vi2fn) - i(vi2fp)
wrdata ota_ac.txt gain vin iin
tran 0.2n 2.2u 0 0.2n
let vout = v(v2_outp) - v(v2_outn)
wrdata ota_step.txt vout
.endc
.end
