* The IP started with a stored trim code: LOAD high and TRIM_IN = 16 when RST_N rises at
* t_rstn, which the deck sets. DOUT and CAL_DONE drive 50 fF each.
vrst_unit rst_unit 0 pwl(0 0 {t_rstn} 0 {t_rstn + 1n} 1)
brst rst_host 0 v = v(vdd)*v(rst_unit)
rrst rst_host rst_n 100
bhigh high_host 0 v = v(vdd)
rload high_host load 100
rmeas meas 0 100
rt4 high_host t4 100
rt3 t3 0 100
rt2 t2 0 100
rt1 t1 0 100
rt0 t0 0 100

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst_n load meas t4 t3 t2 t1 t0 dout cal_done hebdel
cdout dout 0 50f
cdone cal_done 0 50f
