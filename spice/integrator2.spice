* Second integrator of the hebdel modulator
* Cs2 = 0.2 pF (2 units of 0.1 pF), Cd2 = 0.1 pF (1 unit), Ci2 = 0.4 pF (4 units).
* Unit cap_cmim 8.11 um square is 0.1 pF.

.subckt integrator2 VDD VSS INP INN VREFP VREFN VCMX VCM IB OUTP OUTN
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL CALB INT_RST INT_RSTB

* SECOND OTA
* Its trim nodes carry no trim current; they are shorted in reset.
xota VDD VSS SN SP OUTP OUTN VCM IB P1 P1B P2 P2B CMC CMC TRP TRN ota2

* INPUT SAMPLING
* Integrator 1 holds during phase 1, so its output is sampled then.
xsw_inp VDD VSS P1D P1DB INP LSP bootswitch
xsw_inn VDD VSS P1D P1DB INN LSN bootswitch

* Phase 2 shorts the two left plates together, which puts each at integrator 1's
* output common mode with no VCM switch. Long channels conduct near mid-supply.
xmls_n LSP P2D LSN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmls_p LSP P2DB LSN VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1

xcs_p1 RSP LSP cap_cmim w=8.11u l=8.11u m=1
xcs_p2 RSP LSP cap_cmim w=8.11u l=8.11u m=1
xcs_n1 RSN LSN cap_cmim w=8.11u l=8.11u m=1
xcs_n2 RSN LSN cap_cmim w=8.11u l=8.11u m=1

xgvc GVC P1 INT_RST VDD VSS sg13g2_or2_1
xgvg GVG P2 INT_RST VDD VSS sg13g2_or2_1
xmvc_p RSP GVC VCMX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvc_n RSN GVC VCMX VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvg_p RSP GVG SP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmvg_n RSN GVG SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* FEEDBACK DAC
* Phase 1 shorts the left plates of Cd2, phase 2 puts VREFP on the INP branch when D is high.
xmld_n LDP P1D LDN VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmld_p LDP P1DB LDN VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xgrp_p GRP_P P2D D VDD VSS sg13g2_nand2_1
xgrp_n GRP_N P2D DB VDD VSS sg13g2_nand2_1
xgrn_p GRN_P P2D DB VDD VSS sg13g2_and2_1
xgrn_n GRN_N P2D D VDD VSS sg13g2_and2_1
xmrp_p LDP GRP_P VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmrp_n LDN GRP_N VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmrn_p LDP GRN_P VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmrn_n LDN GRN_N VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

xcd_p RDP LDP cap_cmim w=8.11u l=8.11u m=1
xcd_n RDN LDN cap_cmim w=8.11u l=8.11u m=1

* In CAL the right plates of Cd2 stay on VCMX, so the offset of ota2 is not integrated
* through them during the search.
xgdvc GDVC P1 CAL INT_RST VDD VSS sg13g2_or3_1
xgdvg GDVG P2 CALB INT_RSTB VDD VSS sg13g2_and3_1
xmdvc_p RDP GDVC VCMX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmdvc_n RDN GDVC VCMX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmdvg_p RDP GDVG SP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmdvg_n RDN GDVG SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* INTEGRATING CAPACITORS
xci_p1 SP OUTP cap_cmim w=8.11u l=8.11u m=1
xci_p2 SP OUTP cap_cmim w=8.11u l=8.11u m=1
xci_p3 SP OUTP cap_cmim w=8.11u l=8.11u m=1
xci_p4 SP OUTP cap_cmim w=8.11u l=8.11u m=1
xci_n1 SN OUTN cap_cmim w=8.11u l=8.11u m=1
xci_n2 SN OUTN cap_cmim w=8.11u l=8.11u m=1
xci_n3 SN OUTN cap_cmim w=8.11u l=8.11u m=1
xci_n4 SN OUTN cap_cmim w=8.11u l=8.11u m=1

* DIFFERENTIAL RESET
xmrs_in SP INT_RST SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrs_on OUTP INT_RST OUTN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmrs_op OUTP INT_RSTB OUTN VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
* Bootstrapped output short, as in integrator 1, since ota2's offset flows through it.
xrs_boot VDD VSS INT_RST INT_RSTB OUTP OUTN resetswitch
* The first-stage outputs are shorted too, so a large offset or trim current cannot
* saturate the OTA in reset and set each Ci to a wrong common-mode charge.
xmrs_tr TRP INT_RST TRN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* WIRE LOADS
xwl_lsp LSP VSS cparasitic c=10f
xwl_lsn LSN VSS cparasitic c=10f
xwl_ldp LDP VSS cparasitic c=6f
xwl_ldn LDN VSS cparasitic c=6f
xwl_sp SP VSS cparasitic c=10f
xwl_sn SN VSS cparasitic c=10f
xwl_op OUTP VSS cparasitic c=30f
xwl_on OUTN VSS cparasitic c=30f
.ends integrator2
