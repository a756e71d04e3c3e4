include = "signoff/demo.limits.toml"

[spice]
options = "method=gear reltol=1e-3"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "tclsh scripts/loopgain.tcl $SIGNOFF_DIR/phase2.txt"

[[bench]]
name = "cal"
deck = "benches/cal.sp"
as_printed = ["residual_mv",
  "offset_mv"]

[[bench]]
name = "block"
deck = "benches/block.sp"

[[bench]]
name = "sndr_model"
command = "tclsh scripts/sndr_model.tcl"
cell = "integrator1"

# PROJECT ROWS
[[spec]]
name = "step_linearity"
figure = "loop.linearity_pct"
min = -0.1
max = 0.1
unit = "%"
at = {temp = 85, gate_wire = "30f"}
about = "Step linearity | zero step subtracted"

[[spec]]
name = "comparator_time"
figure = "block.decision_ns"
max = 50
unit = "ns"
about = "Comparator decision time"
