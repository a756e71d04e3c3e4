* comparator decision time, correctness and offset ramp

.param tclk=390.625n
.param vcm={vdd/2}

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk ckx 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk ckx ck 100

* INPUTS
* ota2 outputs with their integrating capacitors behind them
* cycles 0 to 5 test both signs at 1 mV and 0.4 V, cycles 6 to 46 ramp from -10 mV to 10 mV
bdiff vdx 0 v = time < 10n+0.75*tclk ? 0.4 : time < 10n+1.75*tclk ? -1m : time < 10n+2.75*tclk ? -0.4 :
+ time < 10n+3.75*tclk ? 1m : time < 10n+4.75*tclk ? 0.4 : time < 10n+5.75*tclk ? -0.4 :
+ -10m + 0.5m*floor((time-10n-5.75*tclk)/tclk)
bp sp 0 v = {vcm} + v(vdx)/2
bn sn 0 v = {vcm} - v(vdx)/2
rinp sp inp 1k
rinn sn inn 1k
cinp inp 0 0.4p
cinn inn 0 0.4p

* DEVICE AND LOADS
xdut vdd 0 inp inn ck q qb comparator
cq q 0 30f
cqb qb 0 30f

.control
set num_threads=1
save v(vdd) v(vdx) v(ck) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vsup)
tran 0.1n 18.4u
let tclk = 390.625e-9
let t0 = 10e-9
meas tran vsup find v(vdd) at=1n
let half = vsup/2

* 1 MV DECISIONS
let tneg = t0 + 1*tclk - 2n
let tpos = t0 + 3*tclk - 2n
meas tran dneg trig v(ck) val=$&half rise=2 targ v(qb) val=$&half rise=1 td=$&tneg
meas tran dpos trig v(ck) val=$&half rise=4 targ v(q) val=$&half rise=1 td=$&tpos
let decision = max(dneg, dpos)*1e9
echo "decision_ns = $&decision"

* OUTPUT LEVELS
let correct = 1
let k = 0
while k < 6
  let tread = t0 + (k+1)*tclk - 3n
  let tinput = t0 + (k+0.5)*tclk
  meas tran qread find v(q) at=$&tread
  meas tran vread find v(vdx) at=$&tinput
  if (qread gt half) ne (vread gt 0)
    let correct = 0
  end
  let k = k + 1
end
echo "q_correct = $&correct"

* OFFSET RAMP
let ones = 0
let k = 6
while k < 47
  let tread = t0 + (k+1)*tclk - 3n
  meas tran qread find v(q) at=$&tread
  if qread gt half
    let ones = ones + 1
  end
  let k = k + 1
end
let offset = 10 - 0.5*ones + 0.25
echo "offset_mv = $&offset"

* KICKBACK AND SUPPLY
let kick = abs(v(inp) - v(inn) - v(sp) + v(sn))*1e3
let tstart = t0 + 6*tclk
meas tran kickmax max kick from=$&tstart to=18.4u
echo "kickback_mv = $&kickmax"
let tend = t0 + 46*tclk
meas tran iavg avg i(vsup) from=t0 to=$&tend
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc

.end
