hebdel dc steps: power-up, co-simulated search, then +0.5 and -0.5 of full scale
* The supply ramps over 2 us with every capacitor at 0 V, RST_N rises 5 us later,
* once VCMX has settled to 1 mV, and the controller searches the trim code. The input
* is +0.5 FS until cycle 178 and -0.5 FS after it. DOUT is read 20 ns before each falling CLK edge.

.include board.inc
.include ip.inc
.param t_ramp = 2u
.param t_rstn = {18*tcyc + tcyc/4}
.param t_step = {178*tcyc}

* INPUT
* u is the input in units of full scale (0.8 V differential), through 1 kohm per side.
vu u 0 pwl(0 0.5 {t_step} 0.5 {t_step + 1n} -0.5)
binp inp_host 0 v = v(vdd)*(0.5 + 0.4*v(u)/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.4*v(u)/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

* CONTROL PINS
vrst_unit rst_unit 0 pwl(0 0 {t_rstn} 0 {t_rstn + 1n} 1)
brst rst_host 0 v = v(vdd)*v(rst_unit)
rrst rst_host rst_n 100
rload load 0 100
rmeas meas 0 100
rt4 t4 0 100
rt3 t3 0 100
rt2 t2 0 100
rt1 t1 0 100
rt0 t0 0 100

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst_n load meas t4 t3 t2 t1 t0 dout cal_done hebdel
cdout dout 0 50f
cdone cal_done 0 50f

.control
set num_threads=1
let tcyc = 390.625e-9
let t_rstn = 18*tcyc + tcyc/4
save v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(cal_done)
tran 48.828125e-9 94.921875e-6 0 1e-9

* CALIBRATION
meas tran t_done when v(cal_done)=0.5 rise=1
let cal_done_cycles = (t_done - t_rstn)/tcyc
print cal_done_cycles

* BITSTREAM
* Written only if the search finished before the first segment starts at cycle 116.
if t_done lt 116*tcyc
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
