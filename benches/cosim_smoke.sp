hebdel controller co-simulation smoke test

.include ../spice/cal_cosim.spice
.param tcyc = 390.625n
.param t_rst = {2.25*tcyc}

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clk_host 0 pulse(0 {vdd} {tcyc/2} 1n 1n {tcyc/2 - 1n} {tcyc})
rclk clk_host clk 100

* CONTROL PINS
* CLK rises at tcyc/2 + k*tcyc, and RST_N a quarter cycle before the third edge.
vrst rst_host 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst rst_host rst_n 100
rload load 0 100
rmeas meas 0 100
rt4 trim_in4 0 100
rt3 trim_in3 0 100
rt2 trim_in2 0 100
rt1 trim_in1 0 100
rt0 trim_in0 0 100

* COMPARATOR ANSWERS
* The trials read 1, 0, 1, 1, 0 at edges 21, 39, 57, 75 and 93 after the
* release, so the search ends on code 22 and CAL_DONE rises on edge 94.
vdout dout_host 0 pwl(0 {vdd} {31.5*tcyc} {vdd} {31.5*tcyc + 1n} 0
+ {49.5*tcyc} 0 {49.5*tcyc + 1n} {vdd} {85.5*tcyc} {vdd} {85.5*tcyc + 1n} 0)
rdout dout_host dout 100

* CONTROLLER AND OUTPUT BUFFERS
xctl vdd 0 clk rst_n load meas dout trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ cal half int_rst cal_done trim4 trim3 trim2 trim1 trim0 cal_ctrl_cosim
xbuf_done done_out cal_done vdd 0 sg13g2_buf_1
xbuf_cal cal_out cal vdd 0 sg13g2_buf_1
cdone done_out 0 10f
ccal cal_out 0 10f

.control
set num_threads=1
let tcyc = 390.625e-9
save v(done_out) v(cal_out) v(half) v(int_rst) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 46.875u
let vmid = vecmax(v(done_out))/2

* CAL_DONE EDGE
meas tran t_done when v(done_out)=vmid rise=1
let cal_done_edge = floor((t_done - 2.5*tcyc)/tcyc) + 1
print cal_done_edge

* FINAL CODE
let t_end = 118*tcyc
meas tran b4 find v(trim4) at=$&t_end
meas tran b3 find v(trim3) at=$&t_end
meas tran b2 find v(trim2) at=$&t_end
meas tran b1 find v(trim1) at=$&t_end
meas tran b0 find v(trim0) at=$&t_end
let trim_code = 16*(b4 gt vmid) + 8*(b3 gt vmid) + 4*(b2 gt vmid) + 2*(b1 gt vmid) + (b0 gt vmid)
print trim_code

* CAL AFTER THE SEARCH
meas tran cal_end find v(cal_out) at=$&t_end
let cal_low_after = cal_end lt vmid
print cal_low_after
.endc
.end
