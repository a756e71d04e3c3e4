hebdel dc steps: power-up with a stored trim code, then +0.5 and -0.5 of full scale
* The supply ramps over 1 us with every capacitor at 0 V and RST_N rises 5 us later,
* once VCMX has settled to 1 mV, with LOAD high and TRIM_IN = 16. The search runs on
* transistors in the calibration bench. The input is +0.5 FS until cycle 110 and -0.5 FS
* after it. DOUT is read 20 ns before each falling CLK edge.

.include board.inc
.include ip.inc
.param t_ramp = 1u
.param t_rstn = {15*tcyc + tcyc/4}
.param t_step = {110*tcyc}

* INPUT
* u is the input in units of full scale (0.8 V differential), through 1 kohm per side.
vu u 0 pwl(0 0.5 {t_step} 0.5 {t_step + 1n} -0.5)
binp inp_host 0 v = v(vdd)*(0.5 + 0.4*v(u)/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.4*v(u)/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

.include load_start.inc

.control
set num_threads=1
let tcyc = 390.625e-9
let t_rstn = 15*tcyc + tcyc/4
save v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(cal_done)
let t_print = tcyc/8
let t_stop = 199*tcyc
tran $&t_print $&t_stop 0 1e-9

* STORED CODE
meas tran t_done when v(cal_done)=0.5 rise=1
let cal_done_cycles = (t_done - t_rstn)/tcyc
print cal_done_cycles

* BITSTREAM
* Written only if CAL_DONE rose before the first segment starts at cycle 24.
if t_done lt 24*tcyc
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
