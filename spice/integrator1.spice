* First integrator of the hebdel modulator
* Cs1 = 0.75 pF (3 units of 0.25 pF), Ci1 = 3.0 pF (12 units), bottom-plate sampling,
* one capacitor for input and feedback DAC. Unit cap_cmim 12.86 um square is 0.25 pF.

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCMX VCM IB OUTP OUTN
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL CALB RST RSTB TRP TRN

* FIRST OTA
* The summing node of the INP branch (SP) drives the inverting input, so OUTP follows INP.
xota VDD VSS SN SP OUTP OUTN VCM IB P1 P1B P2 P2B CMC CMC TRP TRN ota1

* INPUT SAMPLING
* Bootstrapped, since no transmission gate conducts near mid-supply at ss and -40 C.
* CAL holds them open and shorts both left plates to VREFN instead.
xgin_ck CKIN P1D CALB VDD VSS sg13g2_and2_1
xgin_ckb CKINB P1D CALB VDD VSS sg13g2_nand2_1
xsw_inp VDD VSS CKIN CKINB INP LPP bootswitch
xsw_inn VDD VSS CKIN CKINB INN LPN bootswitch
xgsh SHORT P1D CAL VDD VSS sg13g2_and2_1
xmsh_p LPP SHORT VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmsh_n LPN SHORT VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* FEEDBACK DAC GATING
* D high puts VREFP on the INP branch in phase 2. In CAL both branches go to VREFN.
xgrp_p ONRP_P P2D CALB D VDD VSS sg13g2_and3_1
xgrp_n ONRP_N P2D CALB DB VDD VSS sg13g2_and3_1
xgrn_p OFFRN_P CAL DB P2D VDD VSS sg13g2_o21ai_1
xgrn_n OFFRN_N CAL D P2D VDD VSS sg13g2_o21ai_1

* SLOW TURN-ON DRIVERS
* The reference switches close on a 35 to 55 ns gate edge so that ota1, which slews at
* about 16 V/us, follows the left-plate step and the summing node stays above VSS.
* Edges of 5 to 10 ns left it at -0.13 to -0.07 V. They open at full speed.
xdrp_pu_p GRP_P ONRP_P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdrp_pd_p GRP_P ONRP_P VSS VSS sg13_lv_nmos w=0.15u l=24u ng=1 m=1
xdrp_pu_n GRP_N ONRP_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdrp_pd_n GRP_N ONRP_N VSS VSS sg13_lv_nmos w=0.15u l=24u ng=1 m=1
xdrn_pu_p GRN_P OFFRN_P VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1
xdrn_pd_p GRN_P OFFRN_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdrn_pu_n GRN_N OFFRN_N VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1
xdrn_pd_n GRN_N OFFRN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* REFERENCE SWITCHES
* Single devices, 0.4 V inside the rails at 1.08 V. Near 500 ohm at ss and -40 C.
xmrp_p LPP GRP_P VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xmrp_n LPN GRP_N VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xmrn_p LPP GRN_P VREFN VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmrn_n LPN GRN_N VREFN VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* SAMPLING CAPACITORS
* Bottom plate (MINUS) on the driven left plate.
xcs_p1 RPP LPP cap_cmim w=12.86u l=12.86u m=1
xcs_p2 RPP LPP cap_cmim w=12.86u l=12.86u m=1
xcs_p3 RPP LPP cap_cmim w=12.86u l=12.86u m=1
xcs_n1 RPN LPN cap_cmim w=12.86u l=12.86u m=1
xcs_n2 RPN LPN cap_cmim w=12.86u l=12.86u m=1
xcs_n3 RPN LPN cap_cmim w=12.86u l=12.86u m=1

* RIGHT-PLATE SWITCHES
* VCMX in phase 1, summing node in phase 2, both in reset so each Ci starts at VCM - VCMX.
xgvc GVC P1 RST VDD VSS sg13g2_or2_1
xgvg GVG P2 RST VDD VSS sg13g2_or2_1
xmvc_p RPP GVC VCMX VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmvc_n RPN GVC VCMX VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmvg_p RPP GVG SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmvg_n RPN GVG SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* INTEGRATING CAPACITORS
* Top plate on the summing node, bottom plate on the OTA output.
xci_p1 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p2 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p3 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p4 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p5 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p6 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p7 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p8 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p9 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p10 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p11 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_p12 SP OUTP cap_cmim w=12.86u l=12.86u m=1
xci_n1 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n2 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n3 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n4 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n5 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n6 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n7 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n8 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n9 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n10 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n11 SN OUTN cap_cmim w=12.86u l=12.86u m=1
xci_n12 SN OUTN cap_cmim w=12.86u l=12.86u m=1

* DIFFERENTIAL RESET
* One switch across the OTA inputs and one across the outputs. A switch across each Ci
* would pull the inputs to the output common mode, where the PMOS pair has no headroom.
xmrs_in SP RST SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmrs_on OUTP RST OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmrs_op OUTP RSTB OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
* The first-stage outputs are shorted too, so a large offset or trim current cannot
* saturate the OTA in reset and set each Ci to a wrong common-mode charge.
xmrs_tr TRP RST TRN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* WIRE LOADS
* Estimates for the drawn array: bottom plates and routing.
xwl_lpp LPP VSS cparasitic c=40f
xwl_lpn LPN VSS cparasitic c=40f
xwl_rpp RPP VSS cparasitic c=10f
xwl_rpn RPN VSS cparasitic c=10f
xwl_sp SP VSS cparasitic c=15f
xwl_sn SN VSS cparasitic c=15f
xwl_op OUTP VSS cparasitic c=120f
xwl_on OUTN VSS cparasitic c=120f
.ends integrator1
