* clock generator phases, gaps, edges and supply current

.param tclk=390.625n

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clkx 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clkx clk 100

* DEVICE AND LOADS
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
save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db) v(p2d) v(p2db) i(vsup)
tran 20p 1.6u
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let tclk = 390.625e-9
let low = 0.1*vsup
let high = 0.9*vsup

* GAPS AND LAGS
let t1 = 10n + 2.25*tclk
let t2 = 10n + 2.75*tclk
meas tran gap12 trig v(p1) val=$&half fall=1 td=$&t1 targ v(p2) val=$&half rise=1 td=$&t1
meas tran gap21 trig v(p2) val=$&half fall=1 td=$&t2 targ v(p1) val=$&half rise=1 td=$&t2
meas tran lag1d trig v(p1) val=$&half fall=1 td=$&t1 targ v(p1d) val=$&half fall=1 td=$&t1
meas tran lag2d trig v(p2) val=$&half fall=1 td=$&t2 targ v(p2d) val=$&half fall=1 td=$&t2
meas tran gapd12 trig v(p1d) val=$&half fall=1 td=$&t1 targ v(p2) val=$&half rise=1 td=$&t1
meas tran gapd21 trig v(p2d) val=$&half fall=1 td=$&t2 targ v(p1) val=$&half rise=1 td=$&t2
meas tran width1d trig v(p1d) val=$&half rise=1 td=$&t2 targ v(p1d) val=$&half fall=1 td=$&t2
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let lag1d_ns = lag1d*1e9
let lag2d_ns = lag2d*1e9
let gapd_ns = min(gapd12, gapd21)*1e9
let p1d_high_ns = width1d*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lag1d_ns = $&lag1d_ns"
echo "lag2d_ns = $&lag2d_ns"
echo "gapd_ns = $&gapd_ns"
echo "p1d_high_ns = $&p1d_high_ns"

* EDGES
let worst = 0
foreach node p1 p1b p2 p2b p1d p1db p2d p2db
  meas tran up trig v($node) val=$&low rise=3 targ v($node) val=$&high rise=3
  meas tran down trig v($node) val=$&high fall=3 targ v($node) val=$&low fall=3
  let worst = max(worst, max(up, down))
end
let rise_ns = worst*1e9
echo "rise_ns = $&rise_ns"

* SUPPLY CURRENT
let tstart = 10n + tclk
let tend = 10n + 4*tclk
meas tran iavg avg i(vsup) from=$&tstart to=$&tend
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
