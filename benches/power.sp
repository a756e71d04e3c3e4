hebdel power, started with LOAD
* The IP starts with a stored trim code and converts a -6 dBFS tone of 48 cycles period.
* The power delivered by the supply, the references, VCM and IBIAS is averaged over
* cycles 16 to 48. The co-simulated controller draws nothing from these sources.

.include board.inc
.include ip.inc
.param t_ramp = 1u
.param t_rstn = {8*tcyc + tcyc/4}

* INPUT
vu u 0 sin(0 0.5 {1/(48*tcyc)})
binp inp_host 0 v = v(vdd)*(0.5 + 0.4*v(u)/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.4*v(u)/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

.include load_start.inc

.control
set num_threads=1
save v(vdd) i(vsup) v(vrefp_host) v(vrefp) v(vrefn_host) v(vrefn) v(vcm_host) v(vcm) v(ibias) v(cal_done)
let tcyc = 390.625e-9
let t_from = 16*tcyc
let t_stop = 48*tcyc
tran 1e-9 $&t_stop
meas tran t_done when v(cal_done)=0.5 rise=1

* POWER FROM EACH HOST SOURCE
let p_supply = -v(vdd)*i(vsup)
let p_refs = v(vrefp_host)*(v(vrefp_host) - v(vrefp))/100 + v(vrefn_host)*(v(vrefn_host) - v(vrefn))/100
let p_vcm = v(vcm_host)*(v(vcm_host) - v(vcm))/100
let p_bias = v(ibias)*(5e-6 - v(ibias)/10e6)
meas tran supply_avg avg p_supply from=$&t_from to=$&t_stop
meas tran refs_avg avg p_refs from=$&t_from to=$&t_stop
meas tran vcm_avg avg p_vcm from=$&t_from to=$&t_stop
meas tran bias_avg avg p_bias from=$&t_from to=$&t_stop
if t_done gt t_from
  echo Error: CAL_DONE rose after the averaging window opened
end
.endc
.end
