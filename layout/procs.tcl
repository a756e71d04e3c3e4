# HEBDEL LAYOUT PROCS
# Sourced by ota1.tcl and integrator1.tcl, which run in build/layout. Devices stand in
# rows on either side of one horizontal routing channel. Every terminal is a Metal3 bar
# on its device (or a Metal5 point on a capacitor); a vertical Metal4 drop takes it to its
# net's horizontal Metal3 track in the channel. Each drop gets a column that no other drop
# uses at the same height, so two nets meet only at a via of their own. Rails (VDD and
# VSS in the subcells) are tracks of their own outside the rows.

set PITCH 0.6  ;# drop pitch: 0.3 um of metal, 0.3 um of space
set TRACK 1.5  ;# channel track pitch, wide so that neighbouring nets couple little

# High-impedance nets never get a track next to a switched one, since a clock edge on a
# neighbouring track steps the CMFB node by tens of mV.
set QUIET {CMC CMG GP GN SP SN}
set NOISY {P1 P1B P2 P2B CKIN CKINB SHORT GRP_P GRP_N GRN_P GRN_N GVC GVG INT_RST INT_RSTB}
set GAP 1.6    ;# between the guard rings of neighbours, so that n-wells stay 0.62 um apart

# One cell's terminals {net xa xb y layer avoid}, drops {x y0 y1}, columns reserved
# before routing (as drops), track extents, pending vias, resistor bodies and generated cells.
proc reset_routes {} {
    global terms drops tracks vias resistors made reserved
    set made {}
    set reserved {}
    set vias {}
    set resistors {}
    set terms {}
    set drops {}
    array unset tracks
    array set tracks {}
}

proc paint_vias {} {
    global vias
    foreach v $vias {
        lassign $v layer x y s
        set h [expr {$s / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set vias {}
}

# EXTBlock over every rppd body, which Magic's GDS leaves out. Magic's property command
# keeps no MASKHINTS value here, so the line goes into the saved file, in internal units.
proc extblock {file} {
    global resistors
    if {$resistors eq {}} return
    set hint {}
    foreach r $resistors {
        foreach v $r { lappend hint [expr {round($v * 200)}] }
    }
    set f [open $file]
    set text [read $f]
    close $f
    regsub -line {^string MASKHINTS_EXTBLOCK.*\n} $text {} text
    set line "string MASKHINTS_EXTBLOCK [join $hint]\n"
    if {[string first "<< properties >>\n" $text] >= 0} {
        set text [string map [list "<< properties >>\n" "<< properties >>\n$line"] $text]
    } else {
        set text [string map [list "<< end >>" "<< properties >>\n$line<< end >>"] $text]
    }
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

# The generated cell of instance name, kept for saving.
proc made {name} {
    global made
    lappend made [instance list celldef $name]
}

# Snap to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# A square of side s centred on (x, y). Vias wait for paint_vias, since Magic turns a
# via into plain metal where a metal is painted over it later.
proc sq {layer x y s} {
    global vias
    if {[string match via* $layer]} {
        lappend vias [list $layer $x $y $s]
        return
    }
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A terminal: its drop lands at the first free place from xa towards xb at height y, but
# not on the vias at the x positions in avoid.
proc term {net xa xb y layer {avoid {}}} {
    global terms
    if {$net ne ""} { lappend terms [list $net [g $xa] [g $xb] [g $y] $layer $avoid] }
}

# Bars for the gate (above the device), source and drain (over it) and bulk (on the
# ring's lower side). Returns the slot width; x is the slot's left side, y the ring's
# lower edge (edge bottom) or upper edge (edge top).
proc mos {name type w l nf x y edge d g s b} {
    set p [expr {$l + 0.38}]
    set hx [expr {$nf * $p / 2.0 + 0.51}]
    set hy [expr {$w / 2.0 + 0.59}]
    # Under 0.58 um the generator has no room for source and drain vias beside the gate
    # contacts: those devices leave the ring's sides open and take their vias outside.
    set narrow [expr {$w < 0.58}]
    if {$narrow} { set hy [expr {$w / 2.0 + 0.875}] }
    set sw [expr {max(2.0 * $hx + ($nf == 1 ? 1.2 : 0.0), $narrow ? 5.0 : ($nf == 1 ? 3.6 : 3.0))}]
    set cx [g [expr {$x + $sw / 2.0}]]
    set cy [g [expr {$edge eq "bottom" ? $y + $hy : $y - $hy}]]
    box values [g [expr {$cx - $hx}]]um [g [expr {$cy - $hy}]]um [g [expr {$cx - $hx}]]um [g [expr {$cy - $hy}]]um
    if {$narrow} {
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 100 botc 0 set_y_to_guard 0.6
    } else {
        # Via columns at 80% keep clear of the wide gate contacts' Metal2 (from
        # 0.42 um long, or joined fingers); short single fingers keep Metal2's area.
        set cov [expr {$nf == 1 && $l < 0.42 ? 100 : 80}]
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
            viasrc $cov viadrn $cov viagate 100
    }
    placed_ring $name $hx $hy
    set xl [expr {$x - 0.55}]
    set xr [expr {$x + $sw + 0.55}]
    if {$narrow} {
        # Without the lower gate contact the diffusion sits 0.095 um below the ring's
        # centre; its vias go below it, inside the ring.
        set cd [expr {$cy - 0.095}]
        set yv [expr {$cd - $w / 2.0 - 0.25}]
        foreach {net xs sg} [list $d [expr {$cx - $p / 2.0}] -1 $s [expr {$cx + $p / 2.0}] 1] {
            rect metal1 [expr {$xs - 0.11}] [expr {$yv - 0.15}] [expr {$xs + 0.11}] $cd
            set xv2 [expr {$xs + $sg * 0.45}]
            rect metal2 [expr {min($xs - $sg * 0.14, $xv2 + $sg * 0.15)}] [expr {$yv - 0.15}] \
                [expr {max($xs - $sg * 0.14, $xv2 + $sg * 0.15)}] [expr {$yv + 0.15}]
            sq via1 $xs $yv 0.2
            sq via2 $xv2 $yv 0.2
            set xe [expr {$sg < 0 ? $xl : $xr}]
            rect metal3 [expr {min($xv2 - $sg * 0.15, $xe)}] [expr {$yv - 0.15}] [expr {max($xv2 - $sg * 0.15, $xe)}] [expr {$yv + 0.15}]
            set ends [list [expr {min($xv2, $xe) + 0.15}] [expr {max($xv2, $xe) - 0.15}]]
            if {$sg > 0} { set ends [lreverse $ends] }
            term $net {*}$ends $yv m3 [list $xv2]
        }
        set yg [expr {$cd + $w / 2.0 + 0.22}]
    } elseif {$nf == 1} {
        set x0 [expr {$cx - $p / 2.0}]
        set x1 [expr {$cx + $p / 2.0}]
        sq via2 $x0 $cy 0.2
        sq via2 $x1 $cy 0.2
        rect metal3 $xl [expr {$cy - 0.15}] [expr {$x0 + 0.1}] [expr {$cy + 0.15}]
        rect metal3 [expr {$x1 - 0.1}] [expr {$cy - 0.15}] $xr [expr {$cy + 0.15}]
        term $d [expr {$xl + 0.15}] [expr {$x0 - 0.25}] $cy m3
        term $s [expr {$xr - 0.15}] [expr {$x1 + 0.25}] $cy m3
    } else {
        foreach {net dy k0} [list $d 0.35 0 $s -0.35 1] {
            set yb [expr {$cy + $dy}]
            set avoid {}
            for {set k $k0} {$k <= $nf} {incr k 2} {
                lappend avoid [expr {$cx + ($k - $nf / 2.0) * $p}]
                sq via2 [lindex $avoid end] $yb 0.2
            }
            rect metal3 $xl [expr {$yb - 0.15}] $xr [expr {$yb + 0.15}]
            set ends [list [expr {$xl + 0.15}] [expr {$xr - 0.15}]]
            if {$k0 == 1} { set ends [lreverse $ends] }
            term $net {*}$ends $yb m3 $avoid
        }
    }
    # Gate: Metal2 from the gate contacts up across the ring, A single finger's lower
    # contact gets a Metal2 tail too, for Metal2's minimum area.
    if {!$narrow} { set yg [expr {$cy + $w / 2.0 + 0.22}] }
    set yt [expr {$cy + $hy}]
    # over a gate's own contact, so that its pad and the stub leave no notch.
    set xg [expr {$nf == 1 ? $cx : $cx - $p / 2.0}]
    rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$yt + 0.15}]
    if {$nf == 1 && !$narrow} {
        rect metal2 [expr {$cx - 0.1}] [expr {$cy - $hy - 0.2}] [expr {$cx + 0.1}] [expr {$cy - $w / 2.0 - 0.22}]
    }
    sq via2 $xg $yt 0.2
    rect metal3 $xl [expr {$yt - 0.15}] $xr [expr {$yt + 0.15}]
    # Drain drops are sought from the left end, source drops from the right end and the
    # gate drop from the centre (over a single finger's contact), so that a switch's gate
    # drop runs beside neither of its plates.
    if {$nf == 1} {
        term $g $cx [expr {$xr - 0.15}] $yt m3
    } else {
        term $g [expr {$cx + 0.3}] [expr {$xr - 0.15}] $yt m3 [list $xg]
    }
    ring_tap [expr {$cx + 0.6}] [expr {$cy - $hy}] $xl $xr $b
    return $sw
}

# Bulk: a via stack on a guard ring's lower side and a Metal3 bar along it.
proc ring_tap {xt yb xl xr net} {
    # The ring's Metal1 is 0.16 um wide: the via sits on a pad below it.
    rect metal1 [expr {$xt - 0.2}] [expr {$yb - 0.4}] [expr {$xt + 0.2}] [expr {$yb + 0.08}]
    rect metal2 [expr {$xt - 0.15}] [expr {$yb - 0.4}] [expr {$xt + 0.65}] [expr {$yb + 0.0}]
    sq via1 $xt [expr {$yb - 0.2}] 0.2
    sq via2 [expr {$xt + 0.5}] [expr {$yb - 0.2}] 0.2
    rect metal3 $xl [expr {$yb - 0.35}] $xr [expr {$yb - 0.05}]
    term $net [expr {$xl + 0.15}] [expr {$xr - 0.15}] [expr {$yb - 0.2}] m3 [list [expr {$xt + 0.5}]]
}

# An rppd in its own ring (bulk b), bars at both heads.
proc res {name w l x y edge r1 r2 b} {
    set hx [expr {$w / 2.0 + 0.56}]
    set hy [expr {$l / 2.0 + 0.99}]
    set sw [expr {max(2.0 * $hx, 3.0)}]
    set cx [g [expr {$x + $sw / 2.0}]]
    set cy [g [expr {$edge eq "bottom" ? $y + $hy : $y - $hy}]]
    box values [g [expr {$cx - $hx}]]um [g [expr {$cy - $hy}]]um [g [expr {$cx - $hx}]]um [g [expr {$cy - $hy}]]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    placed_ring $name $hx $hy
    set xl [expr {$x - 0.55}]
    set xr [expr {$x + $sw + 0.55}]
    foreach {net dy} [list $r1 1 $r2 -1] {
        set yh [expr {$cy + $dy * ($l / 2.0 + 0.28)}]
        rect metal2 [expr {$cx - 0.3}] [expr {$yh - 0.15}] [expr {$cx + 0.3}] [expr {$yh + 0.15}]
        sq via2 $cx $yh 0.2
        rect metal3 $xl [expr {$yh - 0.15}] $xr [expr {$yh + 0.15}]
        term $net [expr {$xl + 0.15}] [expr {$xr - 0.15}] $yh m3 [list $cx]
    }
    ring_tap [expr {$cx + 0.6}] [expr {$cy - $hy}] $xl $xr $b
    global resistors
    lappend resistors [list [expr {$cx - $w / 2.0 - 0.18}] [expr {$cy - $l / 2.0 - 0.66}] \
        [expr {$cx + $w / 2.0 + 0.18}] [expr {$cy + $l / 2.0 + 0.66}]]
    return $sw
}

# A cap_cmim of side w. The bottom plate (Metal5) is reached on its margin next to the
# channel; the top plate through a TopMetal1 tab, TopVia1 and a Metal5 pad beyond that.
proc cap {name w x y edge top bot} {
    set h [expr {$w / 2.0 + 0.6}]
    set sgn [expr {$edge eq "bottom" ? 1 : -1}]
    set cx [g [expr {$x + $h}]]
    set cy [g [expr {$y + $sgn * ($h + 2.6)}]]
    box values [g [expr {$cx - $h}]]um [g [expr {$cy - $h}]]um [g [expr {$cx - $h}]]um [g [expr {$cy - $h}]]um
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    made $name
    # Plate edge next to the channel, and the pad's centre beyond it.
    set ye [expr {$cy - $sgn * $h}]
    set yp [expr {$ye - $sgn * 1.68}]
    term $bot [expr {$cx - $h + 0.4}] [expr {$cx - 0.6}] [expr {$ye + $sgn * 0.3}] m5
    set px [expr {$cx + $h / 2.0}]
    set yi [expr {$cy - $sgn * ($w / 2.0 - 0.6)}]
    rect metal6 [expr {$px - 0.82}] [expr {min($yi, $yp)}] [expr {$px + 0.82}] [expr {max($yi, $yp)}]
    sq metal6 $px $yp 1.64
    rect metal5 [expr {$px - 0.82}] [expr {$yp - 0.82}] [expr {$px + 1.8}] [expr {$yp + 0.82}]
    sq via5 $px $yp 0.62
    term $top [expr {$px + 0.8}] [expr {$px + 1.3}] $yp m5
    return [expr {2.0 * $h}]
}

# A row of devices, each spec {kind name args...} with its nets; x advances by the slot
# widths and GAP. Returns the row's right end.
proc row {x y edge specs} {
    global GAP
    foreach spec $specs {
        set kind [lindex $spec 0]
        switch $kind {
            mos {
                lassign $spec kind name type w l nf d gt s b
                set sw [mos $name $type $w $l $nf $x $y $edge $d $gt $s $b]
            }
            res {
                lassign $spec kind name w l r1 r2 b
                set sw [res $name $w $l $x $y $edge $r1 $r2 $b]
            }
            cap {
                lassign $spec kind name w top bot
                set sw [cap $name $w $x $y $edge $top $bot]
            }
            gap { set sw [expr {[lindex $spec 1] - $GAP}] }
        }
        set x [expr {$x + $sw + $GAP}]
    }
    return [expr {$x - $GAP}]
}

# Height of a row's tallest device, from its specs.
proc row_height {specs} {
    set hmax 0
    foreach spec $specs {
        switch [lindex $spec 0] {
            mos { set hh [expr {[lindex $spec 3] + 1.18}] }
            res { set hh [expr {[lindex $spec 3] + 1.98}] }
            cap { set hh [expr {[lindex $spec 2] + 1.2 + 2.6}] }
            default { set hh 0 }
        }
        set hmax [expr {max($hmax, $hh)}]
    }
    return $hmax
}

# A generated device is recorded and its guard ring checked against the expected size
proc placed_ring {name hx hy} {
    made $name
    set bb [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {abs([lindex $bb 2] - $hx) > 0.01 || abs([lindex $bb 3] - $hy) > 0.01} {
        error "$name: ring $bb, expected $hx $hy"
    }
}

# Is column x free from y0 to y1?
proc free {x y0 y1} {
    global drops PITCH
    foreach dr $drops {
        lassign $dr dx d0 d1
        if {abs($dx - $x) < $PITCH - 0.001 && $y0 < $d1 + 0.4 && $d0 < $y1 + 0.4} { return 0 }
    }
    return 1
}

# Tracks in the channel from yc up in the order given, bottom first, and every terminal's
# drop to its track. A "-" in order is a VSS shield track, tied to VSS beyond xe. Nets in
# rails have a track of their own at the height given instead, outside the rows. Nets in
# export run to the right side xe, where they are labelled.
proc route {yc nets xe export rails order} {
    global terms drops tracks TRACK QUIET NOISY reserved
    set channel_nets [lmap n $nets {expr {[dict exists $rails $n] ? [continue] : $n}}]
    set given [lsort [lsearch -all -inline -not -exact $order -]]
    if {$given ne [lsort $channel_nets]} { error "track order does not list the channel nets: $given" }
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        if {($a in $QUIET && $b in $NOISY) || ($a in $NOISY && $b in $QUIET)} {
            error "$a beside $b in the channel"
        }
    }

    # Tracks
    set i 0
    set shields {}
    foreach net $order {
        set y [g [expr {$yc + 0.45 + $TRACK * $i}]]
        if {$net eq "-"} { lappend shields $y } else { set ty($net) $y }
        incr i
    }
    dict for {n y} $rails { set ty($n) $y }

    # Drops, the most constrained terminal first, each in the first free column of its range
    set drops $reserved
    set placed {}
    foreach item [lsort -real -index 0 [lmap t $terms {list [expr {abs([lindex $t 2] - [lindex $t 1])}] $t}]] {
        lassign [lindex $item 1] net xa xb y layer avoid
        set yt $ty($net)
        set y0 [expr {min($y, $yt)}]
        set y1 [expr {max($y, $yt)}]
        set found ""
        # A range given from right to left is searched from its right end.
        set dir [expr {$xa <= $xb ? 0.05 : -0.05}]
        for {set x $xa} {($x - $xb) * $dir <= 0.001} {set x [g [expr {$x + $dir}]]} {
            set clear 1
            foreach v $avoid { if {abs($v - $x) < 0.25} { set clear 0 } }
            if {$clear && [free $x $y0 $y1]} { set found $x; break }
        }
        if {$found eq ""} { error "no free column for $net at $xa..$xb, y $y" }
        lappend drops [list $found $y0 $y1]
        lappend placed [list $net $found $y $yt $layer]
    }
    foreach pl $placed {
        lassign $pl net x y yt layer
        set ylo [expr {min($y, $yt) - ($layer eq "m6" && $y < $yt ? 0.75 : 0.15)}]
        set yhi [expr {max($y, $yt) + ($layer eq "m6" && $y > $yt ? -0.45 : 0.15)}]
        rect metal4 [expr {$x - 0.15}] $ylo [expr {$x + 0.15}] $yhi
        sq via3 $x $yt 0.2
        switch -glob $layer {
            m3 { sq via3 $x $y 0.2 }
            m5 { sq via4 $x $y 0.2 }
            m6 {
                # TopMetal1: a Metal5 pad under it, TopVia1 above and Via4 below.
                rect metal5 [expr {$x - 0.82}] [expr {$y - 1.3}] [expr {$x + 0.82}] [expr {$y + 1.3}]
                sq via5 $x [expr {$y + 0.6}] 0.62
                sq via4 $x [expr {$y - 0.6}] 0.2
            }
            stub* {
                # A subcell's pin at its side x0: Metal3 out to the drop.
                set x0 [lindex [split $layer :] 1]
                rect metal3 [expr {min($x0, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x) + 0.15}] [expr {$y + 0.15}]
                sq via3 $x $y 0.2
            }
        }
        lappend tracks($net) $x
    }
    foreach net $nets {
        if {![info exists tracks($net)]} { set tracks($net) {} }
        set xs $tracks($net)
        set out [expr {[lsearch $export $net] >= 0}]
        if {$out} { lappend xs $xe }
        if {$xs eq {}} continue
        set x0 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0) - 0.15}]
        set x1 [expr {$out ? $xe : [tcl::mathfunc::max {*}$xs] + 0.15}]
        rect metal3 $x0 [expr {$ty($net) - 0.15}] $x1 [expr {$ty($net) + 0.15}]
        if {$out} {
            box values [g [expr {$xe - 0.3}]]um [g [expr {$ty($net) - 0.15}]]um [g $xe]um [g [expr {$ty($net) + 0.15}]]um
            label $net c metal3
        }
    }
    # Shield tracks span the channel and meet a Metal4 tie to VSS beyond xe.
    if {$shields ne {}} {
        set xt [expr {$xe + 0.45}]
        set x0 $xe
        foreach net $nets {
            if {$tracks($net) ne {}} { set x0 [expr {min($x0, [tcl::mathfunc::min {*}$tracks($net)])}] }
        }
        set ys [concat $shields $ty(VSS)]
        foreach y $ys {
            rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$xt + 0.3}] [expr {$y + 0.15}]
            sq via3 $xt $y 0.2
        }
        rect metal4 [expr {$xt - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$xt + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    return [array get ty]
}

# Channel height for n nets.
proc channel {n} { global TRACK; return [expr {$TRACK * $n + 0.3}] }

# A row centred on x = 0; returns its right end.
proc row_centred {y edge specs} {
    global GAP
    set wsum 0.0
    foreach spec $specs { set wsum [expr {$wsum + [slot_width $spec] + $GAP}] }
    set wsum [expr {$wsum - $GAP}]
    return [row [expr {-$wsum / 2.0}] $y $edge $specs]
}

# The slot width that mos, res and cap take for a spec.
proc slot_width {spec} {
    switch [lindex $spec 0] {
        mos {
            lassign $spec kind name type w l nf
            set hx [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
            return [expr {max(2.0 * $hx + ($nf == 1 ? 1.2 : 0.0), $w < 0.58 ? 5.0 : ($nf == 1 ? 3.6 : 3.0))}]
        }
        res { return [expr {max(2.0 * ([lindex $spec 2] / 2.0 + 0.56), 3.0)}] }
        cap { return [expr {[lindex $spec 2] + 1.2}] }
        gap { return [lindex $spec 1] }
    }
}

# Every net of the specs, the given ones first.
proc spec_nets {first specs} {
    set nets $first
    foreach spec $specs {
        switch [lindex $spec 0] {
            mos { set ns [lrange $spec 6 9] }
            res { set ns [lrange $spec 4 6] }
            cap { set ns [lrange $spec 3 4] }
            default { set ns {} }
        }
        foreach n $ns { if {$n ne "" && [lsearch $nets $n] < 0} { lappend nets $n } }
    }
    return $nets
}
