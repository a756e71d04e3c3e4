* Integrator 1 with its phases held for the noise analyses of the model parameters, as the
* ota1 loop copy but with noiseless host resistors and bleeds. The bleeds are 520 kohm,
* the 1/(fs Cs1) that ties each summing node to VCMX in the running modulator. With 1 Gohm
* the gate-current shot noise of the input pair and the phase-2 switches was integrated on
* the floating summing nodes and read as 42 to 72 uV of flicker in the band, and the gate
* leakage lifted the summing nodes 50 to 150 mV above VCMX.

.subckt noise_copy VDD SP SN GP GN CMC CMG OUTP OUTN phase=2

xint VDD 0 inp inn vrefp vrefn vcmx vcm ib OUTP OUTN SP SN GP GN CMC CMG
+ p1 p1b p2 p2b ckin ckinb short grp_p grp_n grn_p grn_n gvc gvg int_rst int_rstb trp trn integrator1

* HOST LEVELS
* Each copy has its own, so no injection reaches another copy through a shared node.
bvcm vcm_host 0 v = 0.5*v(VDD)
rvcm vcm_host vcm 100 noisy=0
bvcmx vcmx_host 0 v = 0.21*v(VDD)
rvcmx vcmx_host vcmx 100 noisy=0
bvrefp vrefp_host 0 v = 0.5*v(VDD) + 0.4
rvrefp vrefp_host vrefp 100 noisy=0
bvrefn vrefn_host 0 v = 0.5*v(VDD) - 0.4
rvrefn vrefn_host vrefn 100 noisy=0
rinp vcm_host inp 1k noisy=0
rinn vcm_host inn 1k noisy=0
iib VDD ib 2.5u
rib VDD ib 10meg noisy=0

* HELD PHASES
* on1 is high in phase 1 and on2 in phase 2. Phase 2 integrates with D high, so VREFP is
* on the INP branch, and phase 1 samples the mid-scale input. The braces are bracketed
* because ngspice pastes a parameter expression into a B-source as bare text.
bon1 on1 0 v = v(VDD)*({2 - phase})
bon2 on2 0 v = v(VDD)*({phase - 1})
rp1 on1 p1 100 noisy=0
rp1b on2 p1b 100 noisy=0
rp2 on2 p2 100 noisy=0
rp2b on1 p2b 100 noisy=0
rckin on1 ckin 100 noisy=0
rckinb on2 ckinb 100 noisy=0
rshort short 0 100 noisy=0
rgrp_p on1 grp_p 100 noisy=0
rgrp_n VDD grp_n 100 noisy=0
rgrn_p grn_p 0 100 noisy=0
rgrn_n on2 grn_n 100 noisy=0
rgvc on1 gvc 100 noisy=0
rgvg on2 gvg 100 noisy=0
rrst int_rst 0 100 noisy=0
rrstb VDD int_rstb 100 noisy=0

* TRIM DAC AT CODE 16
* HALF is high, so both outputs carry the same current.
xtrim VDD 0 ibt trim4 trim3 trim2 trim1 trim0 half trn trp trimdac
iibt VDD ibt 0.875u
ribt VDD ibt 10meg noisy=0
rt4 VDD trim4 100 noisy=0
rt3 trim3 0 100 noisy=0
rt2 trim2 0 100 noisy=0
rt1 trim1 0 100 noisy=0
rt0 trim0 0 100 noisy=0
rhalf VDD half 100 noisy=0

* DC PATHS
* The summing nodes float between capacitors in both phases. Over many cycles Cs1 ties
* them to VCMX through 1/(fs Cs1), about 520 kohm, and so do these bleeds. Their far
* ends carry a twenty-second of the differential output, which closes the differential
* loop at DC with a gain of 11 and leaves the summing-node common mode on VCMX. A
* resistor across each Ci fed the output common mode to the input pair as well, where
* it made a positive common-mode loop through the tail that turned the CMFB record
* over by 180 degrees below 25 kHz. The off reset switches leak about 0.1 nA between
* the summing nodes, which Mohm bleeds make negligible.
bbleedp bleedp_host 0 v = 0.21*v(VDD) + (v(OUTP) - v(OUTN))/22
bbleedn bleedn_host 0 v = 0.21*v(VDD) - (v(OUTP) - v(OUTN))/22
rbleedp bleedp_host SP 520k noisy=0
rbleedn bleedn_host SN 520k noisy=0

* CMC sits between capacitors too. The refresh capacitors (50 fF each at 2.56 MHz) drive
* it towards VCMB plus the output common-mode error through 3.9 Mohm on average, and so
* does this source. The CMFB switches leak several nA at ff_hot, which held CMC at VCMB and
* latched the outputs at VSS through 100 Mohm.
bcm cm_host 0 v = v(xint.xota.vcmb) + 0.5*(v(OUTP) + v(OUTN)) - v(vcm)
rcm cm_host CMC 3.9meg noisy=0

* INTEGRATOR 2 INPUT SAMPLING
* Its bootstrapped switch is held as 700 ohm, the bootswitch_ron reading at tt, in
* phase 1 and open in phase 2. The right plates sit on VCMX.
rs2p OUTP ls2p {700 + (phase - 1)*1e12}
rs2n OUTN ls2n {700 + (phase - 1)*1e12}
xwl_ls2p ls2p 0 cparasitic c=10f
xwl_ls2n ls2n 0 cparasitic c=10f
xcs2_p1 rs2p ls2p cap_cmim w=8.11u l=8.11u m=1
xcs2_p2 rs2p ls2p cap_cmim w=8.11u l=8.11u m=1
xcs2_n1 rs2n ls2n cap_cmim w=8.11u l=8.11u m=1
xcs2_n2 rs2n ls2n cap_cmim w=8.11u l=8.11u m=1
xmvc2_p rs2p VDD vcmx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvc2_n rs2n VDD vcmx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends noise_copy
