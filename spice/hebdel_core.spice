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
* The controller's outputs are buffered here, and the buffered copies end in _BUF.

.subckt hebdel_core VDD VSS INP INN VREFP VREFN VCM IBIAS CLK DOUT
+ CAL HALF INT_RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* BIAS AND VCMX
xbias VDD VSS IBIAS VCMX IB1 IB2 IBT IBE hebdel_bias

* CONTROL BUFFERS
xbcal CAL_BUF CAL VDD VSS sg13g2_buf_1
xical CALB CAL_BUF VDD VSS sg13g2_inv_1
xbrst INT_RST_BUF INT_RST VDD VSS sg13g2_buf_2
xirst INT_RSTB INT_RST_BUF VDD VSS sg13g2_inv_2
xbhalf HALF_BUF HALF VDD VSS sg13g2_buf_1
xbt4 TRIM4_BUF TRIM4 VDD VSS sg13g2_buf_1
xbt3 TRIM3_BUF TRIM3 VDD VSS sg13g2_buf_1
xbt2 TRIM2_BUF TRIM2 VDD VSS sg13g2_buf_1
xbt1 TRIM1_BUF TRIM1 VDD VSS sg13g2_buf_1
xbt0 TRIM0_BUF TRIM0 VDD VSS sg13g2_buf_1

* CLOCK PHASES
xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clockgen

* LOOP
xint1 VDD VSS INP INN VREFP VREFN VCMX VCM IB1 IBE OUT1P OUT1N
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL_BUF CALB INT_RST_BUF INT_RSTB TRP TRN stage1
xint2 VDD VSS OUT1P OUT1N VREFP VREFN VCMX VCM IB2 OUT2P OUT2N
+ P1 P1B P2 P2B P1D P1DB P2D P2DB D DB CAL_BUF CALB INT_RST_BUF INT_RSTB integrator2
xcmp VDD VSS OUT2P OUT2N P1 D DB comparator
xbdout DOUT D VDD VSS sg13g2_buf_2

* TRIM
* A higher code puts more current into the TRN node of ota1, which reads as a more
* negative input, so the search keeps a bit while the comparator still says positive.
xtrim VDD VSS IBT TRIM4_BUF TRIM3_BUF TRIM2_BUF TRIM1_BUF TRIM0_BUF HALF_BUF TRN TRP trimdac
.ends hebdel_core
