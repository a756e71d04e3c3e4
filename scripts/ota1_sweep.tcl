#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

# OPERATING POINT
array set fixed {
  a0_db      66
  cc         0.5e-12
  cs1        0.75e-12
  ci1        3.0e-12
  cs2        0.2e-12
  t_usable   180e-9
  vin        0.8
  vdac       -0.8
  vo_previous 0.24
}
set cpin_values {0.1e-12 0.3e-12 0.5e-12}   ;# 0.47 pF measured on ota1 at tt
set cpout_values {0.1e-12 0.25e-12 0.5e-12}
set i0_values [lmap ua {4 5 6 7 8 9 10 12 14 16 20} {expr {$ua * 1e-6}}]
set von_values {0.04 0.06 0.08 0.1 0.12 0.15 0.2 0.25 0.3}

set limit_pct 0.1
set target_pct 0.05
set time_share 0.8   ;# of the usable time, for the 2d edge, Cc spread and the second stage
set von_min 0.1   ;# pair gm/Id at most 20 /V, moderate inversion at every temperature

# SWEEP TOP
set top_text {
`timescale 1ns/1ps
module ota1_sweep;
  real gm, i0, von, a0, cc, cpin, cpout, cs1, ci1, cs2, t_usable, vin, vdac, vo_previous;
  real t_step;
  real va0_i, va_i, vo_i, va0_s, va_s, vo_s;
  real va0_il, va_il, vo_il, va0_sl, va_sl, vo_sl;
  logic slew_i, slew_s, slew_il, slew_sl;
  real step, err_i, err_s, low, high;
  integer k;

  int_step nominal (.gm(gm), .i0(i0), .von(von), .a0(a0), .cc(cc), .cpin(cpin),
    .cpout(cpout), .cs1(cs1), .ci1(ci1), .cs2(cs2), .t_usable(t_step), .t_sample(t_step), .vos(0.0),
    .vin(vin), .vdac(vdac), .vo_previous(vo_previous), .va_previous(0.0),
    .va0_integrate(va0_i), .va_integrate(va_i), .vo_integrate(vo_i),
    .slew_integrate(slew_i), .va0_sample(va0_s), .va_sample(va_s),
    .vo_sample(vo_s), .slew_sample(slew_s));

  int_step settled (.gm(gm), .i0(i0), .von(von), .a0(a0), .cc(cc), .cpin(cpin),
    .cpout(cpout), .cs1(cs1), .ci1(ci1), .cs2(cs2), .t_usable(1e-3), .t_sample(1e-3), .vos(0.0),
    .vin(vin), .vdac(vdac), .vo_previous(vo_previous), .va_previous(0.0),
    .va0_integrate(va0_il), .va_integrate(va_il), .vo_integrate(vo_il),
    .slew_integrate(slew_il), .va0_sample(va0_sl), .va_sample(va_sl),
    .vo_sample(vo_sl), .slew_sample(slew_sl));

  function real get(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: missing +%s", name);
      $finish(1);
    end
    return value;
  endfunction

  initial begin
    i0 = get("i0"); von = get("von"); a0 = get("a0"); cc = get("cc");
    cpin = get("cpin"); cpout = get("cpout"); cs1 = get("cs1"); ci1 = get("ci1");
    cs2 = get("cs2"); t_usable = get("t_usable"); vin = get("vin");
    vdac = get("vdac"); vo_previous = get("vo_previous");
    gm = i0 / von;
    t_step = t_usable;
    #1;
    step = vo_il - vo_previous;
    err_i = 100.0 * (vo_i - vo_il) / step;
    err_s = 100.0 * (vo_s - vo_sl) / step;
    $display("va0_integrate = %g", va0_i);
    $display("step = %g", step);
    $display("error_integrate_pct = %g", err_i < 0 ? -err_i : err_i);
    $display("error_sample_pct = %g", err_s < 0 ? -err_s : err_s);
    $display("slew_at_end = %0d", slew_i);

    // TIME TO 0.1%
    low = 0.0;
    high = 1e-6;
    for (k = 0; k < 40; k = k + 1) begin
      t_step = 0.5 * (low + high);
      #1;
      err_i = 100.0 * (vo_i - vo_il) / step;
      if (err_i < 0) err_i = -err_i;
      if (err_i > 0.1) low = t_step; else high = t_step;
    end
    $display("settle_ns = %g", high * 1e9);
    $finish;
  end
endmodule
}

# COMPILE ONCE
set build [file join $root build ota1_sweep]
file mkdir $build
set top_file [file join $build ota1_sweep_top.sv]
set out [open $top_file w]
puts $out "// Written by scripts/ota1_sweep.tcl."
puts -nonewline $out $top_text
close $out
set vvp_file [file join $build ota1_sweep.vvp]
exec iverilog -g2012 -o $vvp_file [file join $root model int_step.sv] $top_file

proc run_point {vvp_file i0 von cpin cpout} {
  global fixed
  set args [list +i0=$i0 +von=$von +cpin=$cpin +cpout=$cpout \
                +a0=[expr {pow(10.0, $fixed(a0_db) / 20.0)}]]
  foreach name {cc cs1 ci1 cs2 t_usable vin vdac vo_previous} {
    lappend args +$name=$fixed($name)
  }
  set text [exec vvp -n $vvp_file {*}$args]
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
      if {![string is double -strict $value]} {
        error "non-numeric $name in: $line"
      }
      dict set result $name $value
    }
  }
  foreach name {va0_integrate step error_integrate_pct error_sample_pct slew_at_end settle_ns} {
    if {![dict exists $result $name]} {
      error "no $name from vvp at I0 $i0 von $von Cpin $cpin Cpout $cpout:\n$text"
    }
  }
  return $result
}

# GRID
# Each point keeps the worst over the parasitic capacitances.
set grid [dict create]
set va0_values {}
foreach i0 $i0_values {
  foreach von $von_values {
    set worst [dict create error_integrate_pct 0 error_sample_pct 0 settle_ns 0 slew_at_end 0 step 0]
    foreach cpin $cpin_values {
      foreach cpout $cpout_values {
        set point [run_point $vvp_file $i0 $von $cpin $cpout]
        lappend va0_values [dict get $point va0_integrate]
        dict for {name value} $worst {
          if {[dict get $point $name] > $value} { dict set worst $name [dict get $point $name] }
        }
      }
    }
    dict set grid $i0 $von $worst
  }
}

# CHOSEN POINT
set va0_min [tcl::mathfunc::min {*}[lmap v $va0_values {expr {abs($v)}}]]
set va0_max [tcl::mathfunc::max {*}[lmap v $va0_values {expr {abs($v)}}]]

proc fast_region {point von} {
  global va0_min
  expr {$va0_min > $von && ![dict get $point slew_at_end]}
}

proc passes {point von} {
  global von_min target_pct time_share fixed
  expr {$von >= $von_min - 1e-9 && [fast_region $point $von]
        && [dict get $point error_integrate_pct] <= $target_pct
        && [dict get $point settle_ns] <= $time_share * $fixed(t_usable) * 1e9}
}

set chosen {}
foreach i0 $i0_values {
  foreach von $von_values {
    if {[passes [dict get $grid $i0 $von] $von]} { set chosen [list $i0 $von] }
  }
  if {$chosen ne {}} break
}
if {$chosen eq {}} {
  puts stderr "ota1_sweep: no point of the grid settles to $target_pct%"
  exit 1
}
lassign $chosen i0 von
set point [dict get $grid $i0 $von]
set gm1 [expr {$i0 / $von}]
set ugf [expr {$gm1 / $fixed(cc) / (2 * acos(-1))}]

# RECORD
proc pct {value} {
  if {$value < 0.001} { return "<0.001" }
  format %.3g $value
}

proc pf {values} {
  set text [lmap value $values {format %.2f [expr {$value * 1e12}]}]
  if {[llength $text] == 1} { return $text }
  return "[lindex $text 0] to [lindex $text end]"
}

proc grid_table {grid i0_values von_values cell_script} {
  set header "| I0 (uA), von |"
  set rule "|---|"
  foreach von $von_values {
    append header " [format %.0f [expr {$von * 1e3}]] mV |"
    append rule "---|"
  }
  set rows [list $header $rule]
  foreach i0 $i0_values {
    set row "| [format %.0f [expr {$i0 * 1e6}]] |"
    foreach von $von_values {
      set cell [dict get $grid $i0 $von]
      append row " [apply [list cell $cell_script] $cell] |"
    }
    lappend rows $row
  }
  return $rows
}

set lines {}
lappend lines "This file is generated by `make sweep` (scripts/ota1_sweep.tcl running model/int_step.sv in Icarus), so edit those and not this file."
lappend lines ""
lappend lines "# First OTA settling sweep"
lappend lines ""
lappend lines "The first OTA is sized by its tail current I0 and the overdrive von of its input pair, using the two-phase settling model of *Sigma-delta modulator modeling analysis and design* (Section 2) as written in model/int_step.sv. The Miller OTA enters that model as a single-stage OTA loaded by Cc, so its unity-gain frequency is gm1/Cc and it slews at I0/Cc, while the charge sharing at each phase edge uses the real Cpout. Voltages are differential."
lappend lines ""
lappend lines "Every point is a full-scale step. The input is held at +0.8 V and the DAC level is -0.8 V, so integrator 1 moves by [format %.3g [dict get $point step]] V from $fixed(vo_previous) V and ends at 0.64 V, the integrator-1 peak of the loop at -3 dBFS. The settling error is the distance from the output after a long phase, as a percentage of that step. Each point keeps its worst case over the parasitic capacitances below."
lappend lines ""
lappend lines "| Parameter | Value |"
lappend lines "|---|---|"
lappend lines "| Cs1, Ci1, Cs2 | [pf $fixed(cs1)], [pf $fixed(ci1)], [pf $fixed(cs2)] pF |"
lappend lines "| Cpin | [join [lmap c $cpin_values {pf $c}] {, }] pF |"
lappend lines "| Cpout | [join [lmap c $cpout_values {pf $c}] {, }] pF |"
lappend lines "| Cc | [pf $fixed(cc)] pF |"
lappend lines "| A0 | $fixed(a0_db) dB |"
lappend lines "| Usable time of each phase | [format %.0f [expr {$fixed(t_usable) * 1e9}]] ns |"
lappend lines ""
lappend lines "When the integrating phase opens, Eq. 1 puts the summing node at [format %.2f $va0_min] to [format %.2f $va0_max] V ([format %.2f [expr {$va0_min / 2}]] to [format %.2f [expr {$va0_max / 2}]] V per side). Every point of the grid therefore starts by slewing, and a point is in the fast region when it also ends in linear settling. Points still slewing at the end of the phase are marked (s)."
lappend lines ""
lappend lines "## Error at the end of the integrating phase (%)"
lappend lines ""
lappend lines {*}[grid_table $grid $i0_values $von_values {
  set text [pct [dict get $cell error_integrate_pct]]
  if {[dict get $cell slew_at_end]} { append text " (s)" }
  return $text
}]
lappend lines ""
lappend lines "## Time to settle to 0.1% (ns)"
lappend lines ""
lappend lines {*}[grid_table $grid $i0_values $von_values {
  format %.0f [dict get $cell settle_ns]
}]
lappend lines ""
lappend lines "## Chosen point"
lappend lines ""
lappend lines "We take the smallest I0 at which some von meets all of the following:"
lappend lines ""
lappend lines "- the error stays at or below $target_pct%, half the specification's $limit_pct%."
lappend lines "- the step settles to 0.1% within [format %.0f [expr {100 * $time_share}]]% of the usable time ([format %.0f [expr {$time_share * $fixed(t_usable) * 1e9}]] ns), which leaves room for what the model omits."
lappend lines "- von is at least [format %.0f [expr {$von_min * 1e3}]] mV, so gm/Id of the pair stays at or below [format %.0f [expr {2 / $von_min}]] /V, which a PMOS pair reaches in moderate inversion at every temperature."
lappend lines ""
lappend lines "At that I0 we take the largest von that still passes. It gives the lowest gm1 and the smallest pair, which helps the phase margin and keeps Cpin down."
lappend lines ""
lappend lines "| Figure | Value |"
lappend lines "|---|---|"
lappend lines "| I0 | [format %.0f [expr {$i0 * 1e6}]] uA |"
lappend lines "| von | [format %.0f [expr {$von * 1e3}]] mV |"
lappend lines "| gm1 = I0/von | [format %.0f [expr {$gm1 * 1e6}]] uS |"
lappend lines "| gm1/(2 pi Cc) | [format %.1f [expr {$ugf * 1e-6}]] MHz |"
lappend lines "| Slew rate I0/Cc | [format %.1f [expr {$i0 / $fixed(cc) * 1e-6}]] V/us |"
lappend lines "| Error at the end of the integrating phase | [pct [dict get $point error_integrate_pct]]% |"
lappend lines "| Error after the sampling phase | [pct [dict get $point error_sample_pct]]% |"
lappend lines "| Time to 0.1% | [format %.0f [dict get $point settle_ns]] ns of [format %.0f [expr {$fixed(t_usable) * 1e9}]] ns |"
lappend lines ""
lappend lines "The error falls exponentially with time, so the step from $limit_pct% to $target_pct% alone is worth only a few nanoseconds. This is why the time to 0.1% is bounded as well. The model leaves out the slowed edge of the phase-2d drivers, slewing of the second stage and its non-dominant pole, and the spread of Cc and gm1 over the corners, all of which lengthen the settling. The transistor figure comes from the int1_step bench."

set out [open [file join $root doc ota1_sweep.md] w]
puts $out [join $lines \n]
close $out
puts "ota1_sweep: I0 [format %.0f [expr {$i0 * 1e6}]] uA, von [format %.0f [expr {$von * 1e3}]] mV, gm1 [format %.0f [expr {$gm1 * 1e6}]] uS"
