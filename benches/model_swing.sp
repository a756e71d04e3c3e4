hebdel model parameters: output swing of ota1 and ota2 in their integrating phase
* Each OTA sits in its phase-2 integrator, the ota1 copy of the loop benches and the ota2
* circuit of its model bench, with a DC source in the loop at the input. The bleeds close
* the loop at DC with a gain of 11, so the source walks the differential output out to its
* limits, and at every step the DC gain is read at 10 Hz.

.include loop_copy.inc

vsup vdd 0 {vdd}

* OTA1
xo1 vdd o1_sp o1_sn o1_gp o1_gn o1_cmc o1_cmc o1_outp o1_outn loop_copy phase=2
vo1p o1_gp o1_sp dc 0 ac 0.5
vo1n o1_gn o1_sn dc 0 ac 0.5 180

* OTA2
xo2 vdd 0 o2_inp o2_inn o2_outp o2_outn o2_vcm o2_ib o2_lo o2_hi o2_hi o2_lo o2_cmc o2_cmc o2_trp o2_trn ota2
bo2vcm o2_vcmh 0 v = 0.5*v(vdd)
ro2vcm o2_vcmh o2_vcm 100
ro2hi o2_hi vdd 100
ro2lo o2_lo 0 100
io2 vdd o2_ib 1u
ro2ib vdd o2_ib 10meg
vo2a o2_inn o2_sp dc 0 ac 0.5
vo2b o2_inp o2_sn dc 0 ac 0.5 180
xo2cip o2_sp o2_outp cap_cmim w=8.11u l=8.11u m=4
xo2cin o2_sn o2_outn cap_cmim w=8.11u l=8.11u m=4
ro2vgp o2_sp o2_rpp 4k
ro2vgn o2_sn o2_rpn 4k
xo2csp o2_rpp o2_lpp cap_cmim w=8.11u l=8.11u m=2
xo2csn o2_rpn o2_lpn cap_cmim w=8.11u l=8.11u m=2
ro2short o2_lpp o2_lpn 2k
ro2lkp o2_lpp o2_vcm 1g
ro2lkn o2_lpn o2_vcm 1g
xo2cdp o2_rpp o2_ldp cap_cmim w=8.11u l=8.11u m=1
xo2cdn o2_rpn o2_ldn cap_cmim w=8.11u l=8.11u m=1
ro2refp o2_ldp o2_vcm 1k
ro2refn o2_ldn o2_vcm 1k
co2wp o2_outp 0 50f
co2wn o2_outn 0 50f
co2tp o2_trp 0 10f
co2tn o2_trn 0 10f
bo2bp o2_bph 0 v = 0.21*v(vdd) + (v(o2_outp) - v(o2_outn))/22
bo2bn o2_bnh 0 v = 0.21*v(vdd) - (v(o2_outp) - v(o2_outn))/22
ro2bp o2_bph o2_sp 2meg
ro2bn o2_bnh o2_sn 2meg
bo2cm o2_cmh 0 v = v(xo2.vcmb) + 0.5*(v(o2_outp) + v(o2_outn)) - v(o2_vcm)
ro2cm o2_cmh o2_cmc 100meg

* STARTING POINT
.nodeset v(o1_outp)={0.5*vdd} v(o1_outn)={0.5*vdd} v(o2_outp)={0.5*vdd} v(o2_outn)={0.5*vdd}
.nodeset v(o1_sp)={0.21*vdd} v(o1_sn)={0.21*vdd}

* SWEEP
* Outward from rest in each direction, finer where the outputs near their limits. The ac
* analysis keeps its operating point, which gives the output level of the point. The OTA
* gain is OUTP - OUTN over INP - INN, and INP is GN of the ota1 copy. The points go to
* files, since ngspice's notes on stderr can break a line of the log.
.control
set num_threads=1
option keepopinfo
echo "direction output_v gain" > ota1_swing.txt
echo "direction output_v gain" > ota2_swing.txt
foreach direction 1 -1
  foreach millivolts 0 40 50 53 56 59 62 65 68 71 74 77 80 83 86 89 92 95 98 101 104 107 110 113 116 119 122 125 128 131 134
    let level = $direction*$millivolts*1e-3/2
    let minus = -level
    alter vo1p dc = minus
    alter vo1n dc = level
    alter vo2a dc = minus
    alter vo2b dc = level
    ac lin 1 10 10
    setplot op1
    let out1 = v(o1_outp) - v(o1_outn)
    let out2 = v(o2_outp) - v(o2_outn)
    set out1_text = "$&out1"
    set out2_text = "$&out2"
    setplot ac1
    let gain1 = abs((v(o1_outp) - v(o1_outn))/(v(o1_gn) - v(o1_gp)))
    let gain2 = abs((v(o2_outp) - v(o2_outn))/(v(o2_inp) - v(o2_inn)))
    echo "$direction $out1_text $&gain1" >> ota1_swing.txt
    echo "$direction $out2_text $&gain2" >> ota2_swing.txt
    destroy all
  end
end
.endc
.end
