v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INPUT} 0 -360 0 0 0.4 0.4 {}
T {PHASE 1} 400 -360 0 0 0.4 0.4 {}
T {PHASE 2} 400 440 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -360 -180 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -360 -140 0 0 {name=p5 lab=P1B}
C {devices/opin.sym} -360 -100 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -360 -60 0 0 {name=p7 lab=P2B}
C {devices/opin.sym} -360 -20 0 0 {name=p8 lab=P1D}
C {devices/opin.sym} -360 20 0 0 {name=p9 lab=P1DB}
C {devices/opin.sym} -360 60 0 0 {name=p10 lab=P2D}
C {devices/opin.sym} -360 100 0 0 {name=p11 lab=P2DB}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {small, so the pin sees a few fF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half of MP0} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP1A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {weak stack delays only the start of phase 1, which keeps P2D clear of P1 by about 1 ns} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=STACK1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {phase 1 waits for P2D to fall} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum NOR} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l21 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 380 320 0 0 {name=l22 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 420 350 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum NOR} 460 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=PH1N}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {drives the P1 driver and the delay line} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l29 sig_type=std_logic lab=PH1N}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {half of MP2} 860 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=PH1N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=SLOW1A}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {fast pull-up, so P1D rises soon after P1} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN3 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 sig_type=std_logic lab=SLOW1A}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=PH1N}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {weak long pull-down sets half the P1D lag, and long channels vary less over the corners} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=SLOW1A}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {gate load of about 10 fF that swamps wiring} 1260 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l46 sig_type=std_logic lab=SLOW1A}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l47 sig_type=std_logic lab=SHARP1A}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {squares up the slow edge} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l49 sig_type=std_logic lab=SHARP1A}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=SLOW1A}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum} 1660 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l54 sig_type=std_logic lab=SHARP1A}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l55 sig_type=std_logic lab=SLOW1B}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {matches MP3} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN5 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l57 sig_type=std_logic lab=SLOW1B}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l58 sig_type=std_logic lab=SHARP1A}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matches MN3} 2060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MC5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l62 sig_type=std_logic lab=SLOW1B}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {matches MC3} 2060 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=SLOW1B}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l67 sig_type=std_logic lab=SHARP1B}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {drives the P1D driver} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l69 sig_type=std_logic lab=SHARP1B}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l70 sig_type=std_logic lab=SLOW1B}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {half of MP6} 2460 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l74 sig_type=std_logic lab=PH1N}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l75 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {150 fF in 0.5 ns cold} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l77 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l78 sig_type=std_logic lab=PH1N}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {half of MP7} 2860 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l82 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l83 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {100 fF, one gate behind P1} 3260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MN8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l85 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l86 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {half of MP8} 3260 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l90 sig_type=std_logic lab=SHARP1B}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l91 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {250 fF in 0.5 ns cold} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l93 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l94 sig_type=std_logic lab=SHARP1B}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {half of MP9} 3660 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MP10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l98 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l99 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {150 fF, one gate behind P1D} 4060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MN10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l101 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l102 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {half of MP10} 4060 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP21A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 630 0 1 {name=l111 sig_type=std_logic lab=STACK2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {matches MP1A} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP21B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l113 sig_type=std_logic lab=STACK2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l114 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 420 830 0 1 {name=l115 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 420 800 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {phase 2 waits for P1D to fall} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN21A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l117 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l118 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {minimum NOR} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MN21B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l121 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l122 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {minimum NOR} 460 1100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l126 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l127 sig_type=std_logic lab=PH2N}
C {devices/lab_pin.sym} 820 800 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {matches MP2} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN22 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l129 sig_type=std_logic lab=PH2N}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l130 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {matches MN2} 860 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l134 sig_type=std_logic lab=PH2N}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l135 sig_type=std_logic lab=SLOW2A}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {matches MP3} 1260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN23 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l137 sig_type=std_logic lab=SLOW2A}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 sig_type=std_logic lab=PH2N}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {matches MN3} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MC23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l142 sig_type=std_logic lab=SLOW2A}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {matches MC3} 1260 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MP24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l146 sig_type=std_logic lab=SLOW2A}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l147 sig_type=std_logic lab=SHARP2A}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {matches MP4} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l149 sig_type=std_logic lab=SHARP2A}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l150 sig_type=std_logic lab=SLOW2A}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {matches MN4} 1660 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MP25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l154 sig_type=std_logic lab=SHARP2A}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l155 sig_type=std_logic lab=SLOW2B}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {matches MP3} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MN25 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l157 sig_type=std_logic lab=SLOW2B}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l158 sig_type=std_logic lab=SHARP2A}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {matches MN3} 2060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MC25 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l162 sig_type=std_logic lab=SLOW2B}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {matches MC3} 2060 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l166 sig_type=std_logic lab=SLOW2B}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l167 sig_type=std_logic lab=SHARP2B}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {matches MP6} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l169 sig_type=std_logic lab=SHARP2B}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l170 sig_type=std_logic lab=SLOW2B}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {matches MN6} 2460 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MP27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l174 sig_type=std_logic lab=PH2N}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l175 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {150 fF, as MP7} 2860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MN27 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l177 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l178 sig_type=std_logic lab=PH2N}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {matches MN7} 2860 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MP28 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l182 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l183 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {100 fF, as MP8} 3260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MN28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l185 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l186 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {matches MN8} 3260 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=MP29 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l190 sig_type=std_logic lab=SHARP2B}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l191 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {100 fF in 0.5 ns cold} 3660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MN29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l193 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l194 sig_type=std_logic lab=SHARP2B}
C {devices/lab_pin.sym} 3620 1030 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1000 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {half of MP29} 3660 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=MP30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l198 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l199 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {50 fF, one gate behind P2D} 4060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=MN30 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l201 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l202 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {half of MP30} 4060 980 0 0 0.2 0.2 {}
