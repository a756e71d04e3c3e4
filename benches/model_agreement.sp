hebdel model agreement: the IP on transistors at typical, started with LOAD
* The IP starts with a stored trim code and converts a -6 dBFS tone of 64 cycles period.
* The run ends after 130 cycles, so over 110 follow the release of the integrators.

.include board.inc
.include ip.inc
.param t_rstn = {8*tcyc + tcyc/4}

* INPUT
vu u 0 sin(0 0.5 {1/(64*tcyc)})
binp inp_host 0 v = v(vdd)*(0.5 + 0.4*v(u)/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.4*v(u)/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

.include load_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(dout) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.int_rst)
let tcyc = 390.625e-9
let t_print = tcyc/8
let t_stop = 130*tcyc
tran $&t_print $&t_stop 0 1e-9
let clk = v(clk)
let vin = v(inp) - v(inn)
let dout = v(dout)
let int1 = v(xdut.xcore.out1p) - v(xdut.xcore.out1n)
let rst = v(xdut.int_rst)
wrdata transistor.txt clk vin dout int1 rst
.endc
.end
