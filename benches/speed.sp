hebdel simulation speed: 20 cycles of the whole IP
* Started with LOAD at a DC input of +0.3 FS. Used to set the lengths and time limits
* of the whole-IP benches; `make speed` runs it at ss_cold and reports the CPU time.

.include board.inc
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.include ../spice/cal_cosim.spice
.include ../spice/hebdel.spice
.param t_ramp = 0.5u
.param t_rstn = {2*tcyc + tcyc/4}

binp inp_host 0 v = v(vdd)*(0.5 + 0.12/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.12/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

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

.control
set num_threads=1
save v(dout) v(cal_done)
tran 1e-9 7.8125e-6
meas tran t_done when v(cal_done)=0.5 rise=1
rusage cputime
.endc
.end
