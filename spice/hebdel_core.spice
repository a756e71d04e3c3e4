* Bias mirrors and the OTA input common mode

.subckt hebdel_bias VDD VSS IBIAS VCMX IB1 IB2 IBT IBE
* BIAS MIRRORS
* IBIAS is 5 uA into the pin. Each block takes its current into its own IB pin,
* from PMOS units of 0.5 uA (2 um / 2 um fingers). The trim DAC takes 0.875 uA
* (3.5 um / 2 um), since 0.79 uA left 19.5 mV of range at ss_cold once its
* common-mode sinks were in. IBE feeds the slow-edge drivers of stage 1.
xmbn0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=5 m=1
xmbn1 PBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=5 m=1
xmbp0 PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=2u ng=10 m=1
xmbp1 IB1 PBIAS VDD VDD sg13_lv_pmos w=10u l=2u ng=5 m=1
xmbp2 IB2 PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
xmbp3 IBT PBIAS VDD VDD sg13_lv_pmos w=3.5u l=2u ng=1 m=1
xmbp4 IBE PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1

* VCMX DIVIDER
* 0.21 VDD for the OTA inputs, 5 uA at 1.2 V. The cap holds it through the switching.
xrtop VDD VCMX VSS rhigh w=0.5u l=64u m=1 b=0
xrbot VCMX VSS VSS rhigh w=0.5u l=17u m=1 b=0
xcvcmx VCMX VSS cap_cmim w=36.5u l=36.5u m=1
.ends hebdel_bias

* Analog core of the hebdel modulator
* The CTL_ pins come from the calibration controller and are buffered here.

.subckt hebdel_core VDD VSS INP INN VREFP VREFN VCM IBIAS CLK DOUT
+ CTL_CAL CTL_HALF CTL_RST CTL_T4 CTL_T3 CTL_T2 CTL_T1 CTL_T0

* BIAS AND VCMX
xbias VDD VSS IBIAS VCMX IB1 IB2 IBT IBE hebdel_bias

* CONTROL BUFFERS
xbcal CAL CTL_CAL VDD VSS sg13g2_buf_1
xical CALB CAL VDD VSS sg13g2_inv_1
xbrst RST CTL_RST VDD VSS sg13g2_buf_2
xirst RSTB RST VDD VSS sg13g2_inv_2
xbhalf HALF CTL_HALF VDD VSS sg13g2_buf_1
xbt4 T4 CTL_T4 VDD VSS sg13g2_buf_1
xbt3 T3 CTL_T3 VDD VSS sg13g2_buf_1
xbt2 T2 CTL_T2 VDD VSS sg13g2_buf_1
xbt1 T1 CTL_T1 VDD VSS sg13g2_buf_1
xbt0 T0 CTL_T0 VDD VSS sg13g2_buf_1

* CLOCK PHASES
xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clockgen

* LOOP
xint1 VDD VSS INP INN VREFP VREFN VCMX VCM IB1 IBE OUT1P OUT1N
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL CALB RST RSTB TRIMP TRIMN stage1
xint2 VDD VSS OUT1P OUT1N VREFP VREFN VCMX VCM IB2 OUT2P OUT2N
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL CALB RST RSTB integrator2
xcmp VDD VSS OUT2P OUT2N P1 D DB comparator
xbdout DOUT D VDD VSS sg13g2_buf_2

* TRIM
* A higher code puts more current into the TRN node of ota1, which reads as a more
* negative input, so the search keeps a bit while the comparator still says positive.
xtrim VDD VSS IBT T4 T3 T2 T1 T0 HALF TRIMN TRIMP trimdac
.ends hebdel_core
