* The IP started with a stored trim code: LOAD high and TRIM_IN = 16 when RST_N rises at
* t_rstn, which the deck sets. DOUT and CAL_DONE drive 50 fF each.
vrst_unit rst_unit 0 pwl(0 0 {t_rstn} 0 {t_rstn + 1n} 1)
brst rst_host 0 v = v(vdd)*v(rst_unit)
rrst rst_host rst_n 100
bhigh high_host 0 v = v(vdd)
rload high_host load 100
rmeas meas 0 100
rt4 high_host trim_in4 100
rt3 trim_in3 0 100
rt2 trim_in2 0 100
rt1 trim_in1 0 100
rt0 trim_in0 0 100

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst_n load meas trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 dout cal_done hebdel
cdout dout 0 50f
cdone cal_done 0 50f
