# LAYOUT PICTURE
# tclsh scripts/layout_png.tcl CELL PNG: Magic writes build/layout/CELL.gds, and KLayout
# (through $PYTHON_EXE) draws it with the kit's layer colours, 1000 by 800 pixels.
lassign $argv cell png
set pdk $env(PDK_ROOT)/ihp-sg13g2/libs.tech
set gds build/layout/$cell.gds
set f [open build/layout/gds_$cell.tcl w]
puts $f "load $cell\nselect top cell\ngds write $cell.gds\nquit -noprompt"
close $f
exec sh -c "cd build/layout && timeout 300 magic -dnull -noconsole -rcfile $pdk/magic/ihp-sg13g2.magicrc gds_$cell.tcl </dev/null >gds_$cell.log 2>&1"
if {![file exists $gds]} { error "magic wrote no $gds" }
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
file mkdir [file dirname $png]
exec $env(PYTHON_EXE) -c $py $gds $pdk/klayout/tech/sg13g2.lyp $png
puts "wrote $png"
