v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -680 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -680 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -640 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -680 -610 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -680 -580 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -680 -550 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -680 -520 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -680 -490 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} -680 -460 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -680 -430 0 0 {name=p10 lab=P1B}
C {devices/ipin.sym} -680 -400 0 0 {name=p11 lab=P2}
C {devices/ipin.sym} -680 -370 0 0 {name=p12 lab=P2B}
C {devices/opin.sym} -680 -340 0 0 {name=p13 lab=CMC}
C {devices/ipin.sym} -680 -310 0 0 {name=p14 lab=CMG}
C {devices/iopin.sym} -680 -280 0 0 {name=p15 lab=TRP}
C {devices/iopin.sym} -680 -250 0 0 {name=p16 lab=TRN}
T {IB sinks 2.5 uA into a cascode diode stack, so the pin sits at two VGS (0.69 V at ss_cold).
All currents are copies of IB, and no node has a zero-current state.} -700 -200 0 0 0.2 0.2 {}
T {BIAS} -400 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -200 0 0 {name=MNBC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -340 -230 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -340 -170 0 1 {name=l3 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {same density as MCP} -400 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -60 0 0 {name=MNB l=10u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -340 -90 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -340 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same density as MLP} -400 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -480 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -510 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -140 -450 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -140 -480 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS reference} -200 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=MNPC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -230 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -140 -170 0 1 {name=l15 sig_type=std_logic lab=NPB}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds MNP at the VDS of MNB} -200 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -60 0 0 {name=MNP l=10u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -90 0 1 {name=l17 sig_type=std_logic lab=NPB}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -140 -30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {copy of MNB} -200 -10 0 0 0.15 0.15 {}
T {INPUT STAGE} 40 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -480 0 0 {name=MPT1 l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -510 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 60 -450 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 60 -480 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {fixed half of I0, 4 uA} 0 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -480 0 0 {name=MPT2 l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -510 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l26 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 260 -450 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 -480 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {CMFB half of I0, 1.6 x MCD} 200 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -340 0 0 {name=MPIP l=2.2u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l30 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 60 -310 0 1 {name=l31 sig_type=std_logic lab=TRN}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -340 0 0 {name=MPIN l=2.2u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l34 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 260 -310 0 1 {name=l35 sig_type=std_logic lab=TRP}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Sized at the chosen point of the settling sweep, make sweep (I0 8 uA, von 100 mV, gm1 80 uS, Cpin 0.5 pF). At tt the pair
runs 3.8 uA each with gm1 71 uS. 79 um2 each keeps the pair offset sigma at 0.35 mV, at a Cpin of 0.47 pF.
Bodies on VDD lift the sources, which gives the drains more room at ss_cold.} 0 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -180 0 0 {name=MCP l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l37 sig_type=std_logic lab=TRN}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l39 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -180 0 0 {name=MCN l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l41 sig_type=std_logic lab=TRP}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l42 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l43 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {Weak-inversion cascodes need about 0.12 V, so they fit under TRP and TRN at ff_hot.
The kit NMOS has a low output resistance at any length, so the load needs a cascode to reach 66 dB.} 0 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -40 0 0 {name=MLP l=10u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l45 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l46 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MLN l=10u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l49 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l50 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {4 uA loads, 240 um2 at the longest L, so their share of the offset stays near 0.3 mV} 0 10 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 540 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -480 0 0 {name=MSP l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -510 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l55 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 560 -480 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -480 0 0 {name=MSN l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -510 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 -450 0 1 {name=l59 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 760 -480 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {30 uA, 12 x MPB, so stage 2 slews faster than I0/Cc into the phase-2 load} 500 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -340 0 0 {name=M2P l=0.3u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -370 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l62 sig_type=std_logic lab=TRN}
C {devices/lab_pin.sym} 560 -310 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -340 0 0 {name=M2N l=0.3u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l66 sig_type=std_logic lab=TRP}
C {devices/lab_pin.sym} 760 -310 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -340 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Short L keeps VGS near 0.35 V at ff_hot, which leaves room for the cascoded loads.
gm2 is about 0.35 mS, placing the output pole beyond 2.5 times the crossover.} 500 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 -160 0 0 {name=CCP model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -190 0 1 {name=l69 sig_type=std_logic lab=TRN}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l70 sig_type=std_logic lab=ZP}
C {sg13g2_pr/cap_cmim.sym} 760 -160 0 0 {name=CCN model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -190 0 1 {name=l71 sig_type=std_logic lab=TRP}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l72 sig_type=std_logic lab=ZN}
T {Cc 0.5 pF as at the chosen sweep point (gm1/Cc 25 MHz, I0/Cc 16 V/us).
Bottom plates face the driven side.} 500 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 560 -20 0 0 {name=RZP w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l73 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 560 10 0 1 {name=l74 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 760 -20 0 0 {name=RZN w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l75 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 760 10 0 1 {name=l76 sig_type=std_logic lab=OUTN}
T {About 5 kOhm, so the Miller zero moves into the left half plane.
Without it ff_hot keeps 60 degrees in phase 2, too little room for layout parasitics.} 500 30 0 0 0.15 0.15 {}
T {COMMON-MODE CONTROL} 1000 -560 0 0 0.4 0.4 {}
T {CMG steers MPT2 through one NMOS and a PMOS mirror, so one loop through both stages sets the output CM.
VCMB is the CMG level that gives the nominal 2.5 uA.} 1000 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -440 0 0 {name=MCD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l78 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l79 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -320 0 0 {name=MCMC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -350 0 1 {name=l81 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l82 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l83 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1060 -320 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MCM l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l85 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l86 sig_type=std_logic lab=CMG}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {The cascode keeps MCM near the VDS of MNR, so the replica puts the output CM within 16 mV of VCM at every corner.} 1000 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -440 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l91 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -320 0 0 {name=MNR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l93 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l94 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1360 -290 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -320 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {replica of MCM} 1300 -270 0 0 0.15 0.15 {}
T {SWITCHED-CAPACITOR SENSE} 1600 -560 0 0 0.4 0.4 {}
T {CRP and CRN sit across OUT and CMC in phase 1 and are recharged to VCM - VCMB in phase 2, which keeps the phase-2 load light.
Gates at VCM and the outputs pair equal NMOS and PMOS halves, so their channel charges cancel to first order.
CMC and VCMB sit near 0.3 V, where a small NMOS alone conducts at every corner. A long NMOS there put enough charge on the
50 fF caps to lift the output CM by 70 mV in phase 2 at ff_hot.} 1600 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -440 0 0 {name=CSP model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -470 0 1 {name=l97 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1640 -410 0 1 {name=l98 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1760 -440 0 0 {name=CSN model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -470 0 1 {name=l99 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1760 -410 0 1 {name=l100 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1880 -440 0 0 {name=CRP model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -470 0 1 {name=l101 sig_type=std_logic lab=RPB}
C {devices/lab_pin.sym} 1880 -410 0 1 {name=l102 sig_type=std_logic lab=RPA}
C {sg13g2_pr/cap_cmim.sym} 2000 -440 0 0 {name=CRN model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -470 0 1 {name=l103 sig_type=std_logic lab=RNB}
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l104 sig_type=std_logic lab=RNA}
T {50 fF each} 1640 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -330 0 1 {name=l105 sig_type=std_logic lab=RPA}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l106 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1660 -270 0 1 {name=l107 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=MS1B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l109 sig_type=std_logic lab=RPA}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l110 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l111 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -300 0 0 {name=MS2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l113 sig_type=std_logic lab=RPB}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l114 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l115 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MS3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -230 0 1 {name=l121 sig_type=std_logic lab=RNA}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l122 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l123 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=MS3B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l125 sig_type=std_logic lab=RNA}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l126 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l127 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=MS4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l129 sig_type=std_logic lab=RNB}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l130 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l131 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -100 0 0 {name=MS5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -130 0 1 {name=l137 sig_type=std_logic lab=RPA}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l138 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l139 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -100 0 0 {name=MS5B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -130 0 1 {name=l141 sig_type=std_logic lab=RPA}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l142 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1780 -70 0 1 {name=l143 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -100 0 0 {name=MS6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l145 sig_type=std_logic lab=RPB}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l146 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l147 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MS7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l153 sig_type=std_logic lab=RNA}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l154 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l155 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MS7B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l157 sig_type=std_logic lab=RNA}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l158 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l159 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MS8 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l161 sig_type=std_logic lab=RNB}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l162 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l163 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l164 sig_type=std_logic lab=VSS}
