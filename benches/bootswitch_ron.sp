* bootstrapped switch on-resistance, tracking and gate voltage

.param tclk=390.625n
.param tread={10n + 0.5n + tclk + 180n}
.param swap={10n + 0.75*tclk}
.param low={vdd/2 - 0.4}
.param mid={vdd/2}
.param high={vdd/2 + 0.4}
.param dv=2m

* SUPPLY AND CLOCKS
* P1D stays high for about 193 ns of each cycle
vsup vdd 0 {vdd}
vck ckx 0 pulse(0 {vdd} 10n 1n 1n 192n {tclk})
vckb ckbx 0 pulse({vdd} 0 10n 1n 1n 192n {tclk})
rck ckx ck 100
rckb ckbx ckb 100

* ON-RESISTANCE
* each switch holds 2 mV across itself between ideal sources
vr1 r1 0 0.1
vr2 r2 0 0.2
vr3 r3 0 0.3
vr4 r4 0 0.4
vr5 r5 0 0.5
vr6 r6 0 0.6
vr7 r7 0 0.7
vr8 r8 0 0.8
vr9 r9 0 0.9
vr10 r10 0 1.0
vo1 o1 0 {0.1 - dv}
vo2 o2 0 {0.2 - dv}
vo3 o3 0 {0.3 - dv}
vo4 o4 0 {0.4 - dv}
vo5 o5 0 {0.5 - dv}
vo6 o6 0 {0.6 - dv}
vo7 o7 0 {0.7 - dv}
vo8 o8 0 {0.8 - dv}
vo9 o9 0 {0.9 - dv}
vo10 o10 0 {1.0 - dv}
xr1 vdd 0 ck ckb r1 o1 bootswitch
xr2 vdd 0 ck ckb r2 o2 bootswitch
xr3 vdd 0 ck ckb r3 o3 bootswitch
xr4 vdd 0 ck ckb r4 o4 bootswitch
xr5 vdd 0 ck ckb r5 o5 bootswitch
xr6 vdd 0 ck ckb r6 o6 bootswitch
xr7 vdd 0 ck ckb r7 o7 bootswitch
xr8 vdd 0 ck ckb r8 o8 bootswitch
xr9 vdd 0 ck ckb r9 o9 bootswitch
xr10 vdd 0 ck ckb r10 o10 bootswitch

* TRACKING
* the first cycle leaves Cs1 at the opposite extreme, the second is read after 180 ns
vs1 s1 0 pwl(0 {high} {swap} {high} {swap + 1n} {low})
vs2 s2 0 pwl(0 {high} {swap} {high} {swap + 1n} {mid})
vs3 s3 0 pwl(0 {low} {swap} {low} {swap + 1n} {high})
rs1 s1 t1 1k
rs2 s2 t2 1k
rs3 s3 t3 1k
vsup2 vdd2 0 {vdd}
xt1 vdd 0 ck ckb t1 u1 bootswitch
xt2 vdd2 0 ck ckb t2 u2 bootswitch
xt3 vdd 0 ck ckb t3 u3 bootswitch
cs1 u1 0 0.75p
cs2 u2 0 0.75p
cs3 u3 0 0.75p

.control
set num_threads=1
tran 0.1n 800n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let tclk = 390.625e-9
let tread = 10n + 0.5n + tclk + 180n

* ON-RESISTANCE
let rmax = 0
let rmin = 1e12
let k = 1
while k <= 10
  meas tran current find i(vo$&k) at=$&tread
  let ron = 2m/abs(current)
  let rmax = max(rmax, ron)
  let rmin = min(rmin, ron)
  let k = k + 1
end
let ratio = rmax/rmin
echo "ron_max_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
echo "ron_ratio = $&ratio"

* TRACKING
let worst = 0
let k = 1
while k <= 3
  meas tran vout find v(u$&k) at=$&tread
  meas tran vsource find v(s$&k) at=$&tread
  let worst = max(worst, abs(vout - vsource))
  let k = k + 1
end
let track_error_uv = worst*1e6
echo "track_error_uv = $&track_error_uv"

* GATE VOLTAGE
* the gate is boosted above IN, and OUT lags IN by up to 0.8 V when tracking starts
let vgin = 0
let vgout = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let across = v(xr{$k}.gate) - v(r{$k})
  meas tran peak max across
  let vgin = max(vgin, peak)
  let across = v(xr{$k}.gate) - v(o{$k})
  meas tran peak max across
  let vgout = max(vgout, peak)
end
foreach k 1 2 3
  let across = v(xt{$k}.gate) - v(t{$k})
  meas tran peak max across
  let vgin = max(vgin, peak)
  let across = v(xt{$k}.gate) - v(u{$k})
  meas tran peak max across
  let vgout = max(vgout, peak)
end
let vgs_max_v = max(vgin, vgout)
let boost_over_vdd = vgin/vsup
echo "vgs_max_v = $&vgs_max_v"
echo "gate_in_max_v = $&vgin"
echo "gate_out_max_v = $&vgout"
echo "boost_over_vdd = $&boost_over_vdd"

* TURN-OFF
* time from CK falling to the gate within 0.2 V of the highest input
let tfall = 10n + tclk + 100n
let gap = v(xt3.gate) - v(t3)
meas tran ckfall when v(ck)=$&half fall=1 td=$&tfall
meas tran gateoff when gap=0.2 fall=1 td=$&tfall
let turnoff_ns = (gateoff - ckfall)*1e9
echo "turnoff_ns = $&turnoff_ns"

* SUPPLY CURRENT OF ONE SWITCH
let tstart = 10n + tclk
let tend = 10n + 2*tclk
meas tran iavg avg i(vsup2) from=$&tstart to=$&tend
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
