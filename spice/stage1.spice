* First stage of the hebdel modulator: the drawn integrator 1 with its switch drivers
* The gating gates and the slow-edge drivers are not drawn yet, so they sit at this level
* with wire estimates on the driven gates.

.subckt stage1 VDD VSS INP INN VREFP VREFN VCMX VCM IB IBE OUTP OUTN
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL CALB INT_RST INT_RSTB TRP TRN gate_wire=10f

xint VDD VSS INP INN VREFP VREFN VCMX VCM IB OUTP OUTN SP SN SP SN CMC CMC
+ P1 P1B P2 P2B CKIN CKINB SHORT GRP_P GRP_N GRN_P GRN_N GVC GVG INT_RST INT_RSTB TRP TRN integrator1

* INPUT GATING
* CAL holds the input switches open and shorts both left plates to VREFN instead.
xgin_ck CKIN P1D CALB VDD VSS sg13g2_and2_1
xgin_ckb CKINB P1D CALB VDD VSS sg13g2_nand2_1
xgsh SHORT P1D CAL VDD VSS sg13g2_and2_1

* FEEDBACK DAC GATING
* D high puts VREFP on the INP branch in phase 2. In CAL both branches go to VREFN.
xgrp_p ONRP_P P2D CALB D VDD VSS sg13g2_and3_1
xgrp_n ONRP_N P2D CALB DB VDD VSS sg13g2_and3_1
xgrn_p OFFRN_P CAL DB P2D VDD VSS sg13g2_o21ai_1
xgrn_n OFFRN_N CAL D P2D VDD VSS sg13g2_o21ai_1

* RIGHT-PLATE GATING
xgvc GVC P1 INT_RST VDD VSS sg13g2_or2_1
xgvg GVG P2 INT_RST VDD VSS sg13g2_or2_1

* SLOW-EDGE BIAS
* IBE (0.5 uA into the pin) sets 1.5 uA in every starved driver, so the reference-switch
* edge tracks ota1's slew current, which comes from the same reference.
xmed IBE IBE VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
xmes_p GRP_PS IBE VSS VSS sg13_lv_nmos w=3u l=4u ng=1 m=1
xmes_n GRP_NS IBE VSS VSS sg13_lv_nmos w=3u l=4u ng=1 m=1
xmep_d EPB IBE VSS VSS sg13_lv_nmos w=3u l=4u ng=1 m=1
xmepd EPB EPB VDD VDD sg13_lv_pmos w=6u l=4u ng=1 m=1
xmeps_p GRN_PS EPB VDD VDD sg13_lv_pmos w=6u l=4u ng=1 m=1
xmeps_n GRN_NS EPB VDD VDD sg13_lv_pmos w=6u l=4u ng=1 m=1

* SLOW TURN-ON DRIVERS
* The reference switches close on a gate edge of 1.5 uA into 200 fF, so ota1 follows the
* left-plate step and the summing node stays above VSS. The deliberate capacitor is ten
* times the wiring, so 20 fF more moves the edge by a tenth. They open at full speed.
xdrp_pu_p GRP_P ONRP_P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdrp_pd_p GRP_P ONRP_P GRP_PS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdrp_pu_n GRP_N ONRP_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdrp_pd_n GRP_N ONRP_N GRP_NS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdrn_pu_p GRN_P OFFRN_P GRN_PS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdrn_pd_p GRN_P OFFRN_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdrn_pu_n GRN_N OFFRN_N GRN_NS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdrn_pd_n GRN_N OFFRN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xce_rp_p GRP_P VSS cap_cmim w=11.5u l=11.5u m=1
xce_rp_n GRP_N VSS cap_cmim w=11.5u l=11.5u m=1
xce_rn_p GRN_P VSS cap_cmim w=11.5u l=11.5u m=1
xce_rn_n GRN_N VSS cap_cmim w=11.5u l=11.5u m=1

* WIRE LOADS
* Routes from the drivers to the drawn switch gates.
xwl_rp_p GRP_P VSS cparasitic c={gate_wire}
xwl_rp_n GRP_N VSS cparasitic c={gate_wire}
xwl_rn_p GRN_P VSS cparasitic c={gate_wire}
xwl_rn_n GRN_N VSS cparasitic c={gate_wire}
.ends stage1
