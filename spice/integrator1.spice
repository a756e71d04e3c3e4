* First integrator of the hebdel modulator, exactly as drawn
* Cs1 = 0.75 pF (3 units of 0.25 pF), Ci1 = 3.0 pF (12 units), bottom-plate sampling,
* one capacitor for input and feedback DAC. Unit cap_cmim 12.86 um square is 0.25 pF.
* The switch gates are driven from stage1. ota1's inputs (GP, GN) and its CMFB loop
* (CMC, CMG) come out apart from the summing nodes (SP, SN), so the loop benches can
* break both loops on this cell.

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCMX VCM IB OUTP OUTN SP SN GP GN CMC CMG
+ P1 P1B P2 P2B CKIN CKINB SHORT GRP_P GRP_N GRN_P GRN_N GVC GVG INT_RST INT_RSTB TRP TRN

* FIRST OTA
* The summing node of the INP branch (SP) drives the inverting input, so OUTP follows INP.
xota VDD VSS GN GP OUTP OUTN VCM IB P1 P1B P2 P2B CMC CMG TRP TRN ota1

* INPUT SAMPLING
* Bootstrapped, since no transmission gate conducts near mid-supply at ss and -40 C.
xsw_inp VDD VSS CKIN CKINB INP LPP bootswitch
xsw_inn VDD VSS CKIN CKINB INN LPN bootswitch
xmsh_p LPP SHORT VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmsh_n LPN SHORT VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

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

* DUMMY CAPACITORS
* One dummy row below and one above each array, 3 units each for Cs1 and 6 each for
* Ci1, both plates on VSS, as drawn.
xcd_1 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_2 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_3 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_4 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_5 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_6 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_7 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_8 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_9 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_10 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_11 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_12 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_13 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_14 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_15 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_16 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_17 VSS VSS cap_cmim w=12.86u l=12.86u m=1
xcd_18 VSS VSS cap_cmim w=12.86u l=12.86u m=1

* DIFFERENTIAL RESET
* One switch across the OTA inputs and one across the outputs. A switch across each Ci
* would pull the inputs to the output common mode, where the PMOS pair has no headroom.
xmrs_in SP INT_RST SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmrs_on OUTP INT_RST OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmrs_op OUTP INT_RSTB OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
* The second stage runs open loop in reset and drives its offset and the trim current
* into the output short. A bootstrapped short (0.2 kohm cold) holds the charge left on
* Ci1 under 0.3 mV, where the plain pair above is near threshold at mid-supply.
xrs_boot VDD VSS INT_RST INT_RSTB OUTP OUTN resetswitch
* The first-stage outputs are shorted too, so a large offset or trim current cannot
* saturate the OTA in reset and set each Ci to a wrong common-mode charge.
xmrs_tr TRP INT_RST TRN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* At power-up Ci1 can lift the summing nodes to 0.6 to 0.9 V, which turns off the PMOS
* pair and the NMOS switches to VCMX together. These PMOS switches conduct there.
xmrh_p SP INT_RSTB VCMX VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmrh_n SN INT_RSTB VCMX VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends integrator1
