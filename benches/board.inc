* Host side of the hebdel benches: supply, references, bias and clock.
* Every host level follows the supply during its ramp, as a host on the same rail would.
.param tcyc = 390.625n
.param t_ramp = 1u

* SUPPLY
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})

* REFERENCES
* VCM is VDD/2, VREFP and VREFN 0.4 V either side, each through 100 ohm.
bvcm vcm_host 0 v = v(vdd)*0.5
rvcm vcm_host vcm 100
bvrefp vrefp_host 0 v = v(vdd)*(0.5 + 0.4/{vdd})
rvrefp vrefp_host vrefp 100
bvrefn vrefn_host 0 v = v(vdd)*(0.5 - 0.4/{vdd})
rvrefn vrefn_host vrefn 100

* Pad and package capacitance of the host-driven pins.
cpad_vcm vcm 0 1p
cpad_vrefp vrefp 0 1p
cpad_vrefn vrefn 0 1p

* BIAS
* 5 uA into the pin with 10 Mohm across the source.
bibias 0 ibias i = 5u*v(vdd)/{vdd}
ribias ibias 0 10meg

* CLOCK
* 2.56 MHz through 100 ohm with 1 ns edges. CLK rises at tcyc/2 + k*tcyc.
vclk_unit clk_unit 0 pulse(0 1 {tcyc/2} 1n 1n {tcyc/2 - 1n} {tcyc})
bclk clk_host 0 v = v(vdd)*v(clk_unit)
rclk clk_host clk 100
