# OTA1 LAYOUT
# ota1 with its switched-capacitor CMFB, as in xschem/ota1.sch. Run by `make layout` in
# build/layout. PMOS, capacitors and resistors stand above the routing channel, NMOS below;
# each row mirrors the INP half (left) onto the INN half (right). The input pair is two
# pairs of 2-finger halves in ABBA order, so MPIP and MPIN share one centroid. Every pin's
# track runs to the right side, where its Metal3 label is.
source [file join [file dirname [info script]] procs.tcl]

load ota1
select top cell
box values 0 0 0 0
reset_routes

# {mos NAME TYPE W_FINGER L NF D G S B}, {res NAME W L R1 R2 B}, {cap NAME W TOP BOTTOM}
set P sg13_lv_pmos
set N sg13_lv_nmos
set top_outer [list \
    {cap CRP 5.7 RPB RPA} {cap CSP 5.7 CMC OUTP} {res RZP 0.5 9.5 ZP OUTP VSS} {cap CCP 18.2 TRN ZP} \
    {cap CCN 18.2 TRP ZN} {res RZN 0.5 9.5 ZN OUTN VSS} {cap CSN 5.7 CMC OUTN} {cap CRN 5.7 RNB RNA}]
set top_inner [list \
    "mos MS1B $P 0.3 0.5 1 OUTP P1B RPA VDD" "mos MS5B $P 0.3 0.5 1 VCM P2B RPA VDD" \
    "mos MSP $P 8 1 6 OUTP VBP VDD VDD" "mos MPB $P 4 1 1 VBP VBP VDD VDD" \
    "mos MPT1 $P 6.4 1 1 TAIL VBP VDD VDD" \
    "mos MPIPA $P 9 2.2 2 TRN INP TAIL VDD" "mos MPINA $P 9 2.2 2 TRP INN TAIL VDD" \
    "mos MPINB $P 9 2.2 2 TRP INN TAIL VDD" "mos MPIPB $P 9 2.2 2 TRN INP TAIL VDD" \
    "mos MPT2 $P 6.4 1 1 TAIL CMD VDD VDD" "mos MCD $P 4 1 1 CMD CMD VDD VDD" \
    "mos MSN $P 8 1 6 OUTN VBP VDD VDD" "mos MS7B $P 0.3 0.5 1 RNA P2B VCM VDD" \
    "mos MS3B $P 0.3 0.5 1 RNA P1B OUTN VDD" "mos MPR $P 4 1 1 VCMB VBP VDD VDD"]
set bot_inner [list \
    "mos M2P $N 3.5 0.3 2 OUTP TRN VSS VSS" "mos MCP $N 8 0.5 2 TRN IB CASN VSS" \
    "mos MLP $N 6 10 4 CASN NB VSS VSS" "mos MLN $N 6 10 4 CASP NB VSS VSS" \
    "mos MCN $N 8 0.5 2 TRP IB CASP VSS" "mos M2N $N 3.5 0.3 2 OUTN TRP VSS VSS"]
set bot_outer [list \
    "mos MS1 $N 0.3 0.5 1 RPA P1 OUTP VSS" "mos MS5 $N 0.3 0.5 1 RPA P2 VCM VSS" \
    "mos MS2 $N 0.3 0.3 1 RPB P1 CMC VSS" "mos MS6 $N 0.3 0.3 1 RPB P2 VCMB VSS" \
    "mos MNBC $N 5 0.5 2 IB IB NB VSS" "mos MNB $N 7.5 10 2 NB NB VSS VSS" \
    "mos MCMC $N 5 0.5 2 CMD IB CMS VSS" "mos MCM $N 4 4 1 CMS CMG VSS VSS" \
    "mos MNR $N 4 4 1 VCMB VCMB VSS VSS" \
    "mos MNP $N 7.5 10 2 NPB NB VSS VSS" "mos MNPC $N 5 0.5 2 VBP IB NPB VSS" \
    "mos MS8 $N 0.3 0.3 1 VCMB P2 RNB VSS" "mos MS4 $N 0.3 0.3 1 CMC P1 RNB VSS" \
    "mos MS7 $N 0.3 0.5 1 VCM P2 RNA VSS" "mos MS3 $N 0.3 0.5 1 OUTN P1 RNA VSS"]

set pins {VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B CMC CMG TRP TRN}
set nets [spec_nets $pins [concat $top_outer $top_inner $bot_inner $bot_outer]]

# Tracks from the bottom up, each pair beside its mirror. VSS shields ("-") keep CMC,
# CMG, the input pair and TRP/TRN away from the clocks and the switched CMFB plates.
set order {IB NB P2 NPB CMS P1 CASN CASP - CMG VCMB RPB RNB - TRN TRP - VCM - CMC - RPA RNA
    OUTP OUTN VBP P2B P1B CMD - INN INP - TAIL ZP ZN}

# Rows from the channel outwards; each row centred on x = 0.
set yc 0.6
set yt [expr {$yc + [channel [llength $order]] + 0.6}]
set xb [row_centred 0 top $bot_inner]
set xb [expr {max($xb, [row_centred [expr {-[row_height $bot_inner] - 2.0}] top $bot_outer])}]
set xb [expr {max($xb, [row_centred $yt bottom $top_inner])}]
set xb [expr {max($xb, [row_centred [expr {$yt + [row_height $top_inner] + 2.0}] bottom $top_outer])}]
# VSS and VDD have rails below and above all rows, so that bulk ties cross no channel.
set ybot [expr {-[row_height $bot_inner] - 2.0 - [row_height $bot_outer] - 1.0}]
set ytop [expr {$yt + [row_height $top_inner] + 2.0 + [row_height $top_outer] + 1.0}]
route $yc $nets [expr {$xb + 1.0}] $pins [list VSS $ybot VDD $ytop] $order
paint_vias

select top cell
puts "ota1 box [box values]"
writeall force
extblock ota1.mag
quit -noprompt
