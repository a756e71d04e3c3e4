hebdel input-referred offset of ota1 and ota2
* Each OTA holds its own inputs through an ideal differential follower: the inputs sit at
* VCMX and take minus half and plus half of the differential output, so the output settles
* where the input difference cancels the offset. CMC gets the level that the
* switched-capacitor refresh would give it. The offset is the input difference that
* zeroes the output, positive when OUTP would otherwise rise.

* SUPPLY AND HOST LEVELS
vsup vdd 0 {vdd}
bvcm vcm_host 0 v = 0.5*v(vdd)
rvcm vcm_host vcm 100
bvcmx vcmx 0 v = 0.21*v(vdd)
rhi hi vdd 100
rlo lo 0 100

* FIRST OTA, PHASE 2 LEVELS
x1 vdd 0 o1_inp o1_inn o1_outp o1_outn vcm o1_ib lo hi hi lo o1_cmc o1_cmc o1_trp o1_trn ota1
i1 vdd o1_ib 2.5u
r1ib vdd o1_ib 10meg
b1p o1_inp 0 v = v(vcmx) - 0.5*(v(o1_outp) - v(o1_outn))
b1n o1_inn 0 v = v(vcmx) + 0.5*(v(o1_outp) - v(o1_outn))
b1cm o1_cmc 0 v = v(x1.vcmb) + 0.5*(v(o1_outp) + v(o1_outn)) - v(vcm)
c1tp o1_trp 0 10f
c1tn o1_trn 0 10f

* SECOND OTA, PHASE 2 LEVELS
x2 vdd 0 o2_inp o2_inn o2_outp o2_outn vcm o2_ib lo hi hi lo o2_cmc o2_cmc o2_trp o2_trn ota2
i2 vdd o2_ib 1u
r2ib vdd o2_ib 10meg
b2p o2_inp 0 v = v(vcmx) - 0.5*(v(o2_outp) - v(o2_outn))
b2n o2_inn 0 v = v(vcmx) + 0.5*(v(o2_outp) - v(o2_outn))
b2cm o2_cmc 0 v = v(x2.vcmb) + 0.5*(v(o2_outp) + v(o2_outn)) - v(vcm)
c2tp o2_trp 0 10f
c2tn o2_trn 0 10f

.nodeset v(o1_outp)={0.5*vdd} v(o1_outn)={0.5*vdd} v(o2_outp)={0.5*vdd} v(o2_outn)={0.5*vdd}

.control
set num_threads=1
op
let os1 = 1000*(v(o1_inn) - v(o1_inp))
let os2 = 1000*(v(o2_inn) - v(o2_inp))
echo "ota1_offset_mv = $&os1"
echo "ota2_offset_mv = $&os2"
.endc
.end
