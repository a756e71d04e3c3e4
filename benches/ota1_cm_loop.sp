hebdel ota1 common-mode feedback loop gain on integrator 1 in both phases
* The CMFB loop is broken between CMC, where the sensing capacitors meet, and CMG, the gate
* of the CMFB device. Middlebrook's double injection combines a series voltage source
* (copies v2, v1) and a shunt current source (copies i2, i1) at the same point. The
* differential loop stays closed.

.include loop_copy.inc

vsup vdd 0 {vdd}

* PHASE 2, VOLTAGE INJECTION
xv2 vdd v2_sp v2_sn v2_sp v2_sn v2_cmc v2_cmg v2_outp v2_outn loop_copy phase=2
vv2 v2_cmg v2_cmc dc 0 ac 1

* PHASE 2, CURRENT INJECTION
xi2 vdd i2_sp i2_sn i2_sp i2_sn i2_cmc i2_cmg i2_outp i2_outn loop_copy phase=2
vi2r i2_n i2_cmc 0
vi2f i2_n i2_cmg 0
ii2 0 i2_n dc 0 ac 1

* PHASE 1, VOLTAGE INJECTION
xv1 vdd v1_sp v1_sn v1_sp v1_sn v1_cmc v1_cmg v1_outp v1_outn loop_copy phase=1
vv1 v1_cmg v1_cmc dc 0 ac 1

* PHASE 1, CURRENT INJECTION
xi1 vdd i1_sp i1_sn i1_sp i1_sn i1_cmc i1_cmg i1_outp i1_outn loop_copy phase=1
vi1r i1_n i1_cmc 0
vi1f i1_n i1_cmg 0
ii1 0 i1_n dc 0 ac 1

* STARTING POINT
* Without it the operating point can fall back to a transient one that leaves the
* copies with every device off.
.nodeset v(v2_outp)={0.5*vdd} v(v2_outn)={0.5*vdd} v(i2_outp)={0.5*vdd} v(i2_outn)={0.5*vdd}
.nodeset v(v1_outp)={0.5*vdd} v(v1_outn)={0.5*vdd} v(i1_outp)={0.5*vdd} v(i1_outn)={0.5*vdd}
.nodeset v(v2_sp)={0.21*vdd} v(v2_sn)={0.21*vdd} v(i2_sp)={0.21*vdd} v(i2_sn)={0.21*vdd}
.nodeset v(v1_sp)={0.21*vdd} v(v1_sn)={0.21*vdd} v(i1_sp)={0.21*vdd} v(i1_sn)={0.21*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(v2_cmc) v(v2_cmg) i(vi2f) i(vi2r) v(v1_cmc) v(v1_cmg) i(vi1f) i(vi1r)
ac dec 40 10 1g

* RECORDS
let vfwd = v(v2_cmg)
let vret = v(v2_cmc)
let ifwd = i(vi2f)
let iret = i(vi2r)
wrdata phase2.txt vfwd vret ifwd iret
let vfwd = v(v1_cmg)
let vret = v(v1_cmc)
let ifwd = i(vi1f)
let iret = i(vi1r)
wrdata phase1.txt vfwd vret ifwd iret
.endc
.end
