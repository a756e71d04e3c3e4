hebdel model parameters: capacitors and parasitic capacitances
* Each capacitor is read as the current of a 1 V AC source. The unit capacitors are alone.
* Integrator 1 is held in phase 2 with ota1 unbiased (no current into IB) and its
* first-stage outputs (TRP, TRN) on VSS, so its output and summing nodes show the
* capacitors, wiring and junctions without the OTA's gain. A floating first stage let the
* output devices conduct at ff_hot and multiplied Cc. The output then carries Ci1 and Cc
* through Rz, which are subtracted. ota2 is held likewise, and the comparator is powered
* in its reset phase.

vsup vdd 0 {vdd}
vcm vcm 0 {0.5*vdd}
vcmx vcmx 0 {0.21*vdd}
vrefp vrefp 0 {0.5*vdd + 0.4}
vrefn vrefn 0 {0.5*vdd - 0.4}

* UNIT CAPACITORS
* Cs1 and Ci1 units 12.86 um, integrator 2 units 8.11 um, Miller and CMFB capacitors.
vu1286 u1286 0 dc 0 ac 1
xu1286 u1286 0 cap_cmim w=12.86u l=12.86u m=1
vu811 u811 0 dc 0 ac 1
xu811 u811 0 cap_cmim w=8.11u l=8.11u m=1
vu182 u182 0 dc 0 ac 1
xu182 u182 0 cap_cmim w=18.2u l=18.2u m=1

* PHASE 2 HOLD OF INTEGRATOR 1
* LPP on VREFP and LPN on VREFN, right plates on the summing nodes.
.subckt held1 VDD VCM VCMX VREFP VREFN OUTP OUTN SP SN GP GN
xint VDD 0 VCM VCM VREFP VREFN VCMX VCM ib OUTP OUTN SP SN GP GN cmc cmc
+ 0 VDD VDD 0 0 VDD 0 0 VDD 0 VDD 0 VDD 0 VDD 0 0 integrator1
rib ib 0 1g
rcmc cmc 0 1g
.ends held1

* OUTPUT OF INTEGRATOR 1
xo vdd vcm vcmx vrefp vrefn o_outp o_outn vcmx vcmx vcmx vcmx held1
vop o_outp vcm dc 0 ac 0.5
von o_outn vcm dc 0 ac 0.5 180

* SUMMING NODES OF INTEGRATOR 1
xs vdd vcm vcmx vrefp vrefn vcm vcm s_sp s_sn vcmx vcmx held1
vsp s_sp vcmx dc 0 ac 0.5
vsn s_sn vcmx dc 0 ac 0.5 180

* OUTPUT OF OTA2
xota2 vdd 0 vcmx vcmx o2_outp o2_outn vcm ib2 0 vdd vdd 0 cmc2 cmc2 0 0 ota2
rib2 ib2 0 1g
rcmc2 cmc2 0 1g
vo2p o2_outp vcm dc 0 ac 0.5
vo2n o2_outn vcm dc 0 ac 0.5 180

* COMPARATOR INPUT
xcmp vdd 0 c_inp c_inn 0 c_q c_qb comparator
vcp c_inp vcm dc 0 ac 0.5
vcn c_inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 10 100k 10meg

* The current into each circuit is minus the current through its source.
let unit_cs1_ci1 = -i(vu1286)
let unit_integrator2 = -i(vu811)
let unit_miller1 = -i(vu182)
let out1 = i(von) - i(vop)
let sum1 = i(vsn) - i(vsp)
let out2 = i(vo2n) - i(vo2p)
let comparator = i(vcn) - i(vcp)
let unit_volts = v(u1286)
wrdata caps.txt unit_cs1_ci1 unit_integrator2 unit_miller1 out1 sum1 out2 comparator unit_volts
.endc
.end
