#!/usr/bin/env tclsh
# Usage: tclsh scripts/layout_png.tcl CELL PNG
# Magic writes the GDS of build/layout/CELL.mag, KLayout (through $PYTHON_EXE) draws it
# with the kit's layer colours, and gnuplot adds a title that names the commit.

if {[llength $argv] != 2} {
  puts stderr "usage: layout_png.tcl CELL PNG"
  exit 2
}
lassign $argv cell png
set pdk $env(PDK_ROOT)/ihp-sg13g2/libs.tech
set work [file normalize build/layout_png]
set gds $work/$cell.gds
set picture $work/$cell.png
if {![file exists build/layout/$cell.mag]} {
  puts stderr "layout_png: no build/layout/$cell.mag (make layout)"
  exit 1
}
if {[catch {exec git -C [file dirname [info script]] describe --always --dirty} commit]} {
  puts stderr "layout_png: cannot name the commit: $commit"
  exit 1
}
file mkdir $work
file delete $gds $picture

# GDS
# Magic runs in build/layout, where the cells are, and writes only into build/layout_png.
set channel [open $work/gds_$cell.tcl w]
puts $channel "load $cell\nselect top cell\ngds write $gds\nquit -noprompt"
close $channel
exec sh -c "cd build/layout && timeout 300 magic -dnull -noconsole -rcfile $pdk/magic/ihp-sg13g2.magicrc $work/gds_$cell.tcl </dev/null >$work/gds_$cell.log 2>&1"
if {![file exists $gds]} {
  puts stderr "layout_png: magic wrote no $gds, see $work/gds_$cell.log"
  exit 1
}

# PICTURE
set py {
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(sys.argv[2])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[3], 1000, 800)
}
exec $env(PYTHON_EXE) -c $py $gds $pdk/klayout/tech/sg13g2.lyp $picture

# TITLE
set script [string map [list @PNG@ $png @RAW@ $picture @CELL@ $cell @COMMIT@ $commit] {
set terminal pngcairo size 1000,840 font ",11"
set output "@PNG@"
set title "@CELL@ as drawn in Magic (make layout, make layout-png at @COMMIT@)" noenhanced
unset border
unset tics
unset key
set margins 0,0,0,2
set size ratio -1
plot "@RAW@" binary filetype=png with rgbimage
}]
file mkdir [file dirname $png]
if {[catch {exec gnuplot << $script} message]} {
  puts stderr "layout_png: gnuplot failed: $message"
  exit 1
}
puts "wrote $png"
