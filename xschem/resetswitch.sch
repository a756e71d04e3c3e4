v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCH} 0 -120 0 0 0.4 0.4 {}
T {BOOST CAPACITOR} 600 -120 0 0 0.4 0.4 {}
T {GATE CONTROL} 1200 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=IN}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=OUT}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {0.2 kOhm cold. Minimum L, since a reset short needs no linearity, only a low resistance against the OTA's offset current} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {plain path while the capacitor is still empty at power-up, when CK is high from the start} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lifts the capacitor onto IN within a few ns} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=BOTTOM}
T {250 fF, ten times the gate-side load, so VGS stays above 0.9 VDD} 660 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l15 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 580 200 0 0 {name=l16 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {grounds the bottom plate while off} 660 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l19 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 580 400 0 0 {name=l20 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l22 sig_type=std_logic lab=TOP}
T {charges TOP to VDD while GATE is low. Its well sits on TOP, which is the highest node when boosted} 660 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=TOPGATE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l26 sig_type=std_logic lab=TOP}
T {connects TOP to GATE. Its gate follows BOTTOM, so VSG stays near VDD. Weak on purpose: the gate rises over a few ns, so OUT catches up with IN before the full boost and VGS stays under the highest supply} 1260 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l28 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 sig_type=std_logic lab=TOPGATE}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {holds M6 off while CK is low} 1260 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l31 sig_type=std_logic lab=TOPGATE}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l32 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l33 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {starts the boost while BOTTOM is still at VSS} 1260 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l35 sig_type=std_logic lab=TOPGATE}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l36 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l37 sig_type=std_logic lab=BOTTOM}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {passes BOTTOM fully once boosted, which M8 cannot above VDD - VTN} 1260 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l39 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l41 sig_type=std_logic lab=DISCHARGE}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {keeps the drain of M11 below VDD while GATE is boosted} 1860 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l43 sig_type=std_logic lab=DISCHARGE}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l44 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {turns M1 off within 1 ns against M6 while TOP is still boosted} 1860 180 0 0 0.2 0.2 {}
