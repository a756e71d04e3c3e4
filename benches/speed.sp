hebdel simulation speed: 20 cycles of the whole IP
* Started with LOAD at a DC input of +0.3 FS. Used to set the lengths and time limits
* of the whole-IP benches; `make speed` runs it at ss_cold and reports the CPU time.

.include board.inc
.include ip.inc
.param t_ramp = 0.5u
.param t_rstn = {2*tcyc + tcyc/4}

binp inp_host 0 v = v(vdd)*(0.5 + 0.12/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.12/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

.include load_start.inc

.control
set num_threads=1
save v(dout) v(cal_done)
let tcyc = 390.625e-9
let t_stop = 20*tcyc
tran 1e-9 $&t_stop
meas tran t_done when v(cal_done)=0.5 rise=1
rusage cputime
.endc
.end
