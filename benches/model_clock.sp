hebdel model parameters: widths of the delayed phases
* The loads are those of the clock generator bench. Both integrators settle while the
* delayed phases are high, and integrator 2 samples until phase 1d falls.

.param tclk = 390.625n

vsup vdd 0 {vdd}
vclk clkx 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clkx clk 100

xdut vdd 0 clk p1 p1b p2 p2b p1d p1db p2d p2db clockgen
cp1 p1 0 150f
cp1b p1b 0 100f
cp2 p2 0 150f
cp2b p2b 0 100f
cp1d p1d 0 250f
cp1db p1db 0 150f
cp2d p2d 0 100f
cp2db p2db 0 50f

.control
set num_threads=1
tran 50p 1.3u
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let tclk = 390.625e-9
let t1 = 10n + 1.75*tclk
let t2 = 10n + 2.25*tclk
meas tran width1d trig v(p1d) val=$&half rise=1 td=$&t1 targ v(p1d) val=$&half fall=1 td=$&t1
meas tran width2d trig v(p2d) val=$&half rise=1 td=$&t2 targ v(p2d) val=$&half fall=1 td=$&t2
let p1d_width_ns = width1d*1e9
let p2d_width_ns = width2d*1e9
print p1d_width_ns p2d_width_ns
.endc
.end
