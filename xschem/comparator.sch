v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM LATCH} 0 -120 0 0 0.4 0.4 {}
T {SR LATCH} 1200 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=CK}
C {devices/opin.sym} -260 100 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -260 140 0 0 {name=p7 lab=QB}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {strong enough to hold the common-mode droop of XP and XN near VDD/2} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matches M5} 360 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {3 um2 keeps the latch share of offset near that of the pair} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches M3} 360 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {NMOS pair, because long-channel VTN is near 0.4 V against a 0.54 V common mode cold. 12 um2 gives 1.1 mV per device} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2 l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l21 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 430 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches M1} 360 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 130 600 0 0 {name=l26 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 170 630 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {narrow long tail starves the pair into weak inversion, which raises the gain ahead of the latch} 210 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {reset, small to limit load} 660 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {matches M7} 960 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {resets DP so no charge is left from the last decision} 660 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 920 230 0 1 {name=l43 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 920 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches M9} 960 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {sets Q within 1 ns into 30 fF cold} 1260 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l51 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {minimum NAND} 1560 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l53 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l55 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {minimum NAND} 1260 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l57 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum NAND} 1260 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l63 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {matches M12} 1860 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l67 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {matches M13} 2160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l69 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l70 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l71 sig_type=std_logic lab=SQB}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {matches M14} 1860 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l73 sig_type=std_logic lab=SQB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l74 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {matches M15} 1860 380 0 0 0.2 0.2 {}

T {BUFFERS} 600 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M20 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {trips at 0.26 to 0.36 V, below the common droop of XP and XN before they part, and loads XP the same whatever the SR latch holds} 660 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l81 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 620 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {minimum inverter} 660 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l86 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 920 430 0 1 {name=l87 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 920 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {drives one NAND pair} 960 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l89 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l90 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 920 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {minimum inverter} 960 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M24 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l94 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 620 830 0 1 {name=l95 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 620 800 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {matches M20} 660 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M25 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l97 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l98 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {matches M21} 660 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=l102 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 920 830 0 1 {name=l103 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 920 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {matches M22} 960 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l105 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l106 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {matches M23} 960 980 0 0 0.2 0.2 {}
