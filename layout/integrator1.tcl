# INTEGRATOR1 LAYOUT
# bootswitch and resetswitch as cells, then integrator1 (spice/integrator1.spice) around instances of
# ota1, bootswitch and resetswitch. Run by `make layout` in build/layout after ota1.tcl. Above the
# routing channel: ota1 and the Ci1 array; below it: the Cs1 array, the two input
# switches and the kit switches, the INP half left of the INN half, whose N-side devices
# are mirrored. Each subcell's pins leave its right side on Metal3 at the heights that
# its saved labels give. In both capacitor arrays the INP rows join on buses left of
# them and the INN rows on buses right of them, with a dummy row above and below.
source [file join [file dirname [info script]] procs.tcl]
set P sg13_lv_pmos
set N sg13_lv_nmos

# BOOTSTRAPPED SWITCHES
# bootswitch samples the input, resetswitch shorts the OTA outputs in reset. They differ
# only in the main device M1, given as {width of a finger, length, fingers}.
proc boot_cell {name m1} {
    global P N made
    load $name
    select top cell
    box values 0 0 0 0
    reset_routes
    lassign $m1 w l nf
    set top [list "mos M7 $P 0.3 0.13 1 TOPGATE CK VDD VDD" "mos M2 $P 0.5 0.13 1 OUT CKB IN VDD" \
        "mos M5 $P 1 0.13 1 VDD GATE TOP TOP" "mos M6 $P 0.3 0.5 1 TOP TOPGATE GATE TOP" \
        {cap C1 12.9 TOP BOTTOM}]
    set bot [list "mos M1 $N $w $l $nf IN GATE OUT VSS" "mos M3 $N 1 0.13 1 IN GATE BOTTOM VSS" \
        "mos M4 $N 1 0.13 1 BOTTOM CKB VSS VSS" "mos M8 $N 0.5 0.13 1 TOPGATE CK BOTTOM VSS" \
        "mos M9 $N 0.5 0.13 1 TOPGATE GATE BOTTOM VSS" "mos M10 $N 2 0.13 1 GATE VDD DISCHARGE VSS" \
        "mos M11 $N 2 0.13 1 DISCHARGE CKB VSS VSS"]
    set pins {VDD VSS CK CKB IN OUT}
    set nets [spec_nets $pins [concat $top $bot]]
    set yc 0.6
    set yt [expr {$yc + [channel [llength $nets]] + 0.6}]
    set xb [row_centred 0 top $bot]
    set xb [expr {max($xb, [row_centred $yt bottom $top])}]
    route $yc $nets [expr {$xb + 1.0}] $pins \
        [list VSS [expr {-[row_height $bot] - 1.0}] VDD [expr {$yt + [row_height $top] + 1.0}]] \
        {DISCHARGE BOTTOM CKB IN GATE CK OUT TOPGATE TOP}
    paint_vias
    select top cell
    puts "$name box [box values]"
    writeall force $name {*}[lmap c [lsort -unique $made] {expr {[file exists $c.mag] ? [continue] : $c}}]
}
boot_cell bootswitch {1.5 0.5 2}
boot_cell resetswitch {2 0.13 4}

# INTEGRATOR1
# The labels of a saved cell: {name x y}, in um.
proc pins_of {cell} {
    set f [open $cell.mag]
    set found {}
    foreach line [split [read $f] \n] {
        if {[regexp {^rlabel metal3 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x0 y0 x1 y1 name]} {
            lappend found [list $name [expr {$x1 / 200.0}] [expr {($y0 + $y1) / 400.0}]]
        }
    }
    close $f
    return $found
}

# Place a cell with its left side at x, its top at y = 0 (edge top) or its bottom at y
# (edge bottom); each of its pins, renamed by map, becomes a terminal that leaves its
# right side within the corridor beside it. Returns the right end of the corridor.
# With columns, each pin drops in its own column of the corridor in that order, a "-"
# is a VSS shield column down to the VSS track at yvss, and a pin mapped to "" stays
# on a short labelled stub of its own.
proc subcell {cell x y edge map {columns {}} {yvss 0}} {
    global PITCH
    global bbox reserved
    set bb $bbox($cell)
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$edge eq "top" ? $y - [lindex $bb 3] : $y - [lindex $bb 1]}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${dx}um ${dy}um
    select clear
    set pins [pins_of $cell]
    set xe [expr {$x + [lindex $bb 2] - [lindex $bb 0]}]
    if {$columns eq {}} {
        set width [expr {$PITCH * [llength $pins] + 0.6}]
        foreach p $pins {
            lassign $p name px py
            set px [expr {$px + $dx}]
            term [dict get $map $name] [expr {$xe + 0.45}] [expr {$xe + $width}] [expr {$py + $dy}] stub:$px
        }
        return [expr {$xe + $width}]
    }

    # Corridor in explicit columns
    set pitch 1.2
    set top [expr {max(0, [tcl::mathfunc::max {*}[lmap p $pins {lindex $p 2}]]) + $dy + 0.5}]
    foreach p $pins {
        lassign $p name px py
        set at($name) [list [expr {$px + $dx}] [expr {$py + $dy}]]
    }
    set i 0
    foreach name $columns {
        set xc [g [expr {$xe + 0.45 + $i * $pitch}]]
        incr i
        if {$name eq "-"} {
            rect metal4 [expr {$xc - 0.15}] [expr {$yvss - 0.15}] [expr {$xc + 0.15}] $top
            sq via3 $xc $yvss 0.2
            lappend reserved [list $xc $yvss $top]
            continue
        }
        lassign $at($name) px py
        term [dict get $map $name] $xc $xc $py stub:$px
        unset at($name)
    }
    foreach name [array names at] {
        if {[dict get $map $name] ne ""} { error "$cell pin $name has no column" }
        lassign $at($name) px py
        rect metal3 [expr {$px - 0.3}] [expr {$py - 0.15}] [expr {$px + 0.3}] [expr {$py + 0.15}]
        box values [g [expr {$px - 0.3}]]um [g [expr {$py - 0.15}]]um [g [expr {$px + 0.3}]]um [g [expr {$py + 0.15}]]um
        label $name c metal3
    }
    return [expr {$xe + 0.45 + $i * $pitch + 0.15}]
}

# Unit capacitors in rows from the bottom up, each {kind top bottom} with kind left
# (plates joined on buses left of the array), right (buses on its right) or dummy (both
# plates on VSS). Both sides' buses span every active row and reach past the array
# towards the channel (side below or above), so that each side's bus passes the same
# rows of the other side. x0, y0: lower left corner of the first unit.
proc cap_rows {name x0 y0 cols rows side} {
    set h 7.03
    set pitch 16.46
    set xa [expr {$x0 + $cols * $pitch - 2.4}]
    set ya [expr {$y0 + [llength $rows] * $pitch - 2.4}]
    set sgn [expr {$side eq "below" ? -1 : 1}]
    set yedge [expr {$side eq "below" ? $y0 : $ya}]
    # The dummies' VSS drop runs down the middle gap, under every row alike.
    set xg [expr {$x0 + ($cols / 2) * $pitch - 1.2}]
    set active {}
    set dummies {}
    set r 0
    foreach row $rows {
        lassign $row kind top bot
        set cy [expr {$y0 + $h + $r * $pitch}]
        for {set c 0} {$c < $cols} {incr c} {
            set cx [expr {$x0 + $h + $c * $pitch}]
            box values [g [expr {$cx - $h}]]um [g [expr {$cy - $h}]]um [g [expr {$cx - $h}]]um [g [expr {$cy - $h}]]um
            magic::gencell sg13g2::cap_cmim ${name}_${c}_$r w 12.86 l 12.86
            made ${name}_${c}_$r
        }
        # Plates of a row joined: Metal5 through, TopMetal1 strip across the gaps.
        switch $kind {
            left {
                rect metal5 [expr {$x0 - 2.5}] [expr {$cy - $h}] $xa [expr {$cy + $h}]
                rect metal6 [expr {$x0 - 6.5}] [expr {$cy - 2}] [expr {$xa - 1}] [expr {$cy + 2}]
                set nets(left) [list $top $bot]
                lappend active $cy
            }
            right {
                rect metal5 $x0 [expr {$cy - $h}] [expr {$xa + 2.5}] [expr {$cy + $h}]
                rect metal6 [expr {$x0 + 1}] [expr {$cy - 2}] [expr {$xa + 6.5}] [expr {$cy + 2}]
                set nets(right) [list $top $bot]
                lappend active $cy
            }
            dummy {
                rect metal5 $x0 [expr {$cy - $h}] $xa [expr {$cy + $h}]
                rect metal6 [expr {$x0 + 1}] [expr {$cy - 2}] [expr {$xa - 1}] [expr {$cy + 2}]
                sq via5 $xg [expr {$cy + 1.2}] 0.62
                lappend dummies $cy
            }
        }
        incr r
    }

    # Dummies: one drop from the row farthest from the channel, a via on each other
    set far [expr {$side eq "below" ? [tcl::mathfunc::max {*}$dummies] : [tcl::mathfunc::min {*}$dummies]}]
    term VSS $xg $xg [expr {$far - 1.2}] m5
    foreach cy $dummies {
        if {$cy != $far} { sq via4 $xg [expr {$cy - 1.2}] 0.2 }
    }

    # Buses: Metal5 next to the array, TopMetal1 beyond it
    set lo [expr {[tcl::mathfunc::min {*}$active] - $h}]
    set hi [expr {[tcl::mathfunc::max {*}$active] + $h}]
    set y5 [expr {$yedge + $sgn * 1.75}]
    set y6 [expr {$yedge + $sgn * 4.0}]
    foreach {key x5 x6} [list left [expr {$x0 - 1.75}] [expr {$x0 - 5.0}] right [expr {$xa + 1.75}] [expr {$xa + 5.0}]] {
        lassign $nets($key) top bot
        rect metal5 [expr {$x5 - 0.75}] [expr {min($lo, $y5 - 0.5)}] [expr {$x5 + 0.75}] [expr {max($hi, $y5 + 0.5)}]
        rect metal6 [expr {$x6 - 1.5}] [expr {min($lo, $y6 - 0.4)}] [expr {$x6 + 1.5}] [expr {max($hi, $y6 + 1.4)}]
        term $bot $x5 $x5 $y5 m5
        term $top $x6 $x6 $y6 m6
    }
    return [expr {$xa + 6.5}]
}

foreach cell {ota1 bootswitch resetswitch} {
    load $cell
    select top cell
    set bbox($cell) [box values]
    puts "$cell [box values]"
}
load integrator1
select top cell
box values 0 0 0 0
reset_routes

# CMC and CMG stay on ota1's side, labelled on its pins, so that no clock runs beside them.
set pins {VDD VSS INP INN VREFP VREFN VCMX VCM IB OUTP OUTN SP SN GP GN
    P1 P1B P2 P2B CKIN CKINB SHORT GRP_P GRP_N GRN_P GRN_N GVC GVG INT_RST INT_RSTB TRP TRN}
set nets [concat $pins {LPP LPN RPP RPN}]

# Tracks from the bottom up. Each matched pair shares its neighbours, VSS shields ("-")
# part the summing nodes, the right plates, TRP and TRN, and GP and GN from the rest,
# and the gate tracks of the plate switches sit below the plates they switch, so that
# the drops of both sides run beside each other for the same length.
set order {CKIN CKINB SHORT INP INN GRP_P GRP_N GRN_P GRN_N VREFP VREFN LPP LPN VCMX
    GVC GVG INT_RSTB INT_RST - RPP RPN - SP SN - TRN TRP - GN GP VSS VDD OUTN OUTP
    VCM IB P1 P1B P2 P2B}
set yc 0.6
set yt [expr {$yc + [channel [llength $order]] + 0.6}]
set yvss [g [expr {$yc + 0.45 + $TRACK * [lsearch $order VSS]}]]

# Above the channel: ota1, then Ci1 as rows of 6 in the order INP, INN, INN, INP.
set x [subcell ota1 0 $yt bottom {VDD VDD VSS VSS INP GN INN GP OUTP OUTP OUTN OUTN VCM VCM
    IB IB P1 P1 P1B P1B P2 P2 P2B P2B CMC {} CMG {} TRP TRP TRN TRN} \
    {P1 P2 P1B P2B IB VCM VDD - TRN TRP - INP INN - OUTN OUTP VSS} $yvss]
set d {dummy {} {}}
set ip {left SP OUTP}
set in {right SN OUTN}
set x2 [cap_rows ci [expr {$x + 10.5}] [expr {$yt + 6.6}] 6 [list $d $ip $in $in $ip $d] below]

# Below the channel: Cs1 as an INP row and an INN row of 3, whose buses end 0.6 um under
# the channel, then the two input switches and the kit switches, tops at y = 0.
set cp {left RPP LPP}
set cn {right RPN LPN}
set x1 [cap_rows cs 7.0 -69.44 3 [list $d $cp $cn $d] above]
set x [subcell bootswitch [expr {$x1 + 4.0}] 0 top {VDD VDD VSS VSS CK CKIN CKB CKINB IN INP OUT LPP}]
set x [subcell bootswitch [expr {$x + 2.0}] 0 top {VDD VDD VSS VSS CK CKIN CKB CKINB IN INN OUT LPN}]
set x [subcell resetswitch [expr {$x + 2.0}] 0 top {VDD VDD VSS VSS CK INT_RST CKB INT_RSTB IN OUTP OUT OUTN}]
set switches [list \
    "mos MSHP $N 1 0.13 1 LPP SHORT VREFN VSS" "mos MRPP $P 4 0.13 2 LPP GRP_P VREFP VDD" \
    "mos MRNP $N 3 0.13 1 LPP GRN_P VREFN VSS" "mos MVCP $N 2 0.13 1 RPP GVC VCMX VSS" \
    "mos MVGP $N 2 0.13 1 RPP GVG SP VSS" "mos MRHP $P 1 0.13 1 SP INT_RSTB VCMX VDD" \
    "mos MRSIN $N 1 0.13 1 SP INT_RST SN VSS" "mos MRSON $N 4 0.5 1 OUTP INT_RST OUTN VSS" \
    "mos MRSOP $P 4 0.5 2 OUTP INT_RSTB OUTN VDD" "mos MRSTR $N 1 0.13 1 TRP INT_RST TRN VSS" \
    "mos MRHN $P 1 0.13 1 SN INT_RSTB VCMX VDD" "mos MVGN $N 2 0.13 1 RPN GVG SN VSS" \
    "mos MVCN $N 2 0.13 1 RPN GVC VCMX VSS" "mos MRNN $N 3 0.13 1 LPN GRN_N VREFN VSS" \
    "mos MRPN $P 4 0.13 2 LPN GRP_N VREFP VDD" "mos MSHN $N 1 0.13 1 LPN SHORT VREFN VSS"]
set xr [row [expr {$x + 2.0}] 0 top $switches]

set xe [expr {max($xr, $x2) + 1.0}]
route $yc $nets $xe $pins {} $order
paint_vias
select top cell
puts "integrator1 box [box values]"
# Devices that the generator shares with ota1 or the switches are saved already.
writeall force integrator1 {*}[lmap c [lsort -unique $made] {expr {[file exists $c.mag] ? [continue] : $c}}]
quit -noprompt
