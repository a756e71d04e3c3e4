hebdel model parameters: ota1 slewing on integrator 1 in phase 2
* A 0.5 V differential step at GP and GN, first up and then down, with the loop closed
* through the series sources. The output slews for most of its 0.65 V.

.include loop_copy.inc

vsup vdd 0 {vdd}

xv2 vdd v2_sp v2_sn v2_gp v2_gn v2_cmc v2_cmc v2_outp v2_outn loop_copy phase=2
vv2p v2_gp v2_sp pulse(0 -0.25 100n 5n 5n 1u 2.2u)
vv2n v2_gn v2_sn pulse(0 0.25 100n 5n 5n 1u 2.2u)

.nodeset v(v2_outp)={0.5*vdd} v(v2_outn)={0.5*vdd} v(v2_sp)={0.21*vdd} v(v2_sn)={0.21*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 2.2u 0 0.2n
let vout = v(v2_outp) - v(v2_outn)
wrdata ota_step.txt vout
.endc
.end
