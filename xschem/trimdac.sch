v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -120 0 0 0.4 0.4 {}
T {UNIT SOURCES} 600 -120 0 0 0.4 0.4 {}
T {STEERING} 600 280 0 0 0.4 0.4 {}
T {COMPLEMENTS} 600 880 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=TRIM4}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -300 140 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -300 180 0 0 {name=p8 lab=TRIM0}
C {devices/ipin.sym} -300 220 0 0 {name=p9 lab=HALF}
C {devices/iopin.sym} -300 260 0 0 {name=p10 lab=IOP}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=ION}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long and narrow, so the mirror holds 0.3% at 0.2 V of VDS difference. IB sits at 0.45 to 0.53 V, which leaves the core mirror saturated} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1, and its error only moves the absolute unit} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {sixteen unit fingers, so each unit carries IB/16} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=SOURCE4}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {bit 4, sixteen units} 660 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=8u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=SOURCE3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {bit 3} 960 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=8u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=SOURCE2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {bit 2} 1260 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M7 l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 sig_type=std_logic lab=SOURCE1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {bit 1} 1560 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M8 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l31 sig_type=std_logic lab=SOURCE0}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {unit: 4 um2 gives 1.1 mV of VT spread, about 1% of Iu at 0.2 V overdrive} 1860 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l34 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l35 sig_type=std_logic lab=SOURCEH}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {half-step unit} 2160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M10 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l37 sig_type=std_logic lab=SOURCE4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=T4B}
C {devices/lab_pin.sym} 620 430 0 1 {name=l39 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {deep triode at 0.7 uA, so the source keeps its headroom} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M11 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l41 sig_type=std_logic lab=SOURCE4}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 620 630 0 1 {name=l43 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 620 600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches M10} 660 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M12 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l45 sig_type=std_logic lab=SOURCE3}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 920 430 0 1 {name=l47 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {matches M10} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M13 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l49 sig_type=std_logic lab=SOURCE3}
C {devices/lab_pin.sym} 880 600 0 0 {name=l50 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 920 630 0 1 {name=l51 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 920 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {matches M10} 960 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M14 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l53 sig_type=std_logic lab=SOURCE2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l55 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {matches M10} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M15 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=SOURCE2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l59 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {matches M10} 1260 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M16 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l61 sig_type=std_logic lab=SOURCE1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l63 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {matches M10} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M17 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l65 sig_type=std_logic lab=SOURCE1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l66 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l67 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {matches M10} 1560 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M18 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l69 sig_type=std_logic lab=SOURCE0}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l71 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {matches M10} 1860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M19 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l73 sig_type=std_logic lab=SOURCE0}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l74 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l75 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {matches M10} 1860 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M20 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l77 sig_type=std_logic lab=SOURCEH}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l78 sig_type=std_logic lab=HALFB}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l79 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {matches M10} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M21 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l81 sig_type=std_logic lab=SOURCEH}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l82 sig_type=std_logic lab=HALF}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {dumps the half-step unit to VSS with SOURCEH held near its working level. An NMOS dump leaked 5% of Iu at ff_hot} 2160 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l86 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l87 sig_type=std_logic lab=T4B}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {minimum inverter} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l89 sig_type=std_logic lab=T4B}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l90 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {minimum inverter} 660 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l94 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l95 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {minimum inverter} 960 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l97 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l98 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {minimum inverter} 960 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l102 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l103 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {minimum inverter} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l105 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {minimum inverter} 1260 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l110 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l111 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {minimum inverter} 1560 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l113 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l114 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum inverter} 1560 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l118 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l119 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {minimum inverter} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l121 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l122 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {minimum inverter} 1860 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l126 sig_type=std_logic lab=HALF}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l127 sig_type=std_logic lab=HALFB}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {minimum inverter} 2160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l129 sig_type=std_logic lab=HALFB}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l130 sig_type=std_logic lab=HALF}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {minimum inverter} 2160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M34 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l141 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l142 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {sinks the sixteen units that a mid code puts on each side, so the DAC adds no common-mode current to ota1's first stage} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M35 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l145 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l146 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {matches M34} 2560 180 0 0 0.2 0.2 {}
