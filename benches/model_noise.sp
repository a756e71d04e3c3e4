hebdel model parameters: noise estimate of integrator 1 from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of the clocked integrator is estimated from held phases. The phase-2 copy gives
* ota1 and the phase-2 switches at the integrator output, referred to the OTA input by a
* series source. The voltage across Cs1 of the INP branch gives the sampled kT/C of each
* phase.

.include model_noise.inc

vsup vdd 0 {vdd}

* PHASE 2
xn2 vdd n2_sp n2_sn n2_gp n2_gn n2_cmc n2_cmc n2_outp n2_outn noise_copy phase=2
vn2p n2_gp n2_sp dc 0 ac 1
vn2n n2_gn n2_sn 0

* PHASE 1
xn1 vdd n1_sp n1_sn n1_sp n1_sn n1_cmc n1_cmc n1_outp n1_outn noise_copy phase=1

.nodeset v(n2_outp)={0.5*vdd} v(n2_outn)={0.5*vdd} v(n1_outp)={0.5*vdd} v(n1_outn)={0.5*vdd}
.nodeset v(n2_sp)={0.21*vdd} v(n2_sn)={0.21*vdd} v(n1_sp)={0.21*vdd} v(n1_sn)={0.21*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(n2_outp, n2_outn) vn2p dec 20 10 10g
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
wrdata noise_ota.txt output input
noise v(xn1.xint.lpp, xn1.xint.rpp) vn2p dec 20 10 10g
setplot noise3
let across = onoise_spectrum
wrdata noise_cs_phase1.txt across
noise v(xn2.xint.lpp, xn2.xint.rpp) vn2p dec 20 10 10g
setplot noise5
let across = onoise_spectrum
wrdata noise_cs_phase2.txt across
.endc
.end
