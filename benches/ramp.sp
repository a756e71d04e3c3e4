hebdel slow ramp at typical, started with LOAD
* The IP starts with a stored trim code (LOAD high, TRIM_IN = 16) and skips the search.
* The input holds -0.62 FS until cycle 45, while the density filter fills, and then
* ramps to +0.62 FS at cycle 225. DOUT is read
* 20 ns before each falling CLK edge.

.include board.inc
.include ip.inc
.param t_ramp = 1u
.param t_rstn = {8*tcyc + tcyc/4}

* INPUT
vu u 0 pwl(0 -0.62 {45*tcyc} -0.62 {225*tcyc} 0.62)
binp inp_host 0 v = v(vdd)*(0.5 + 0.4*v(u)/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.4*v(u)/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

.include load_start.inc

.control
set num_threads=1
let tcyc = 390.625e-9
let t_rstn = 8*tcyc + tcyc/4
save v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(cal_done)
let t_print = tcyc/8
let t_stop = 241*tcyc
tran $&t_print $&t_stop 0 1e-9
meas tran t_done when v(cal_done)=0.5 rise=1
let cal_done_cycles = (t_done - t_rstn)/tcyc
print cal_done_cycles

* BITSTREAM
* Written only if CAL_DONE rose before the judged span starts at cycle 16.
if t_done lt 16*tcyc
  let vin = v(inp) - v(inn)
  let vref = v(vrefp) - v(vrefn)
  let dout = v(dout)
  linearize dout vin vref
  set wr_singlescale
  set wr_vecnames
  wrdata dout.txt dout vin vref
end
.endc
.end
