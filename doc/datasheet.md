# Hebdel datasheet

Hebdel is a second-order, fully differential switched-capacitor delta-sigma modulator for
the analog front end of a low-power microcontroller, in IHP SG13G2 with sg13_lv MOS devices
and cap_cmim capacitors only. It samples at 2.56 MHz with an oversampling ratio of 128
(10 kHz band), runs from 1.08 to 1.32 V and -40 to 85 C, and trims its own input offset at
power-up with a 5-bit current DAC that an on-chip controller searches. Full scale is 0.8 V
differential peak, set by the host's VREFP - VREFN.

The loop is a CIFB structure with two delaying integrators and a 1-bit quantizer. Both
integrators sample on phase 1 and integrate on phase 2 (a1 = b1 = 0.25, c2 = 0.5, d2 = 0.25,
so NTF = (1 - z^-1)^2 and STF = z^-2). Integrator 1 uses bottom-plate sampling with
bootstrapped input switches and one 0.75 pF capacitor for the input and the feedback DAC,
integrating onto 3.0 pF. Its first OTA is a two-stage Miller OTA with a PMOS input pair and
switched-capacitor CMFB. The reference switches of integrator 1 close on a gate edge set by a
200 fF capacitor and a 1.5 uA current mirrored from the bias, so the summing node stays
above VSS when a full-scale step opens phase 2.

## Block diagram

```
            VREFP VREFN VCM            IBIAS (5 uA)
               |    |    |                 |
  INP --[boot]-+-Cs1-+--+---------+   +---------+     +---------+
  INN --[boot]-+-Cs1-+  | ota1    |   | bias,   |     | trimdac |
               |  Ci1   | Miller, +---+ VCMX    +-----+ 5-bit + |
               |  3 pF  | SC CMFB |   | divider |     | HALF    |
               |        +----+----+   +---------+     +----+----+
               |   integrator 1  \________________________/ (first-stage nodes TRP, TRN)
               |             |
               |        [boot] Cs2, Cd2, Ci2
               |             |
               |        ota2 (integrator 2) ---> comparator (StrongARM + SR latch) ---> DOUT
               |                                      |
  CLK ---> clockgen (P1, P2, P1D, P2D)                +--> DAC gating of both integrators
  RST_N, LOAD, TRIM_IN, MEAS ---> cal_ctrl ---> CAL, HALF, INT_RST, TRIM[4:0] ---> CAL_DONE
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Supply and ground |
| INP, INN | analog in | VCM +- 0.4 V | Differential input, full scale 0.8 V differential peak |
| VREFP, VREFN | analog in | VCM +- 0.4 V | Reference from the host |
| VCM | analog in | VDD/2 | Input, reference and OTA output common mode |
| IBIAS | analog in | 5 uA into the pin | Bias current from the host, no block is self-biased |
| CLK | digital in | 2.56 MHz | Modulator and controller clock, a cycle starts on its rising edge |
| RST_N | digital in | active low | Power-on reset; calibration starts when it rises |
| LOAD | digital in | | High when RST_N rises: TRIM_IN is taken as the code and the search is skipped |
| TRIM_IN[4:0] | digital in | | Stored trim code for LOAD |
| MEAS | digital in | | After calibration, holds the input short with feedback off (offset monitor) |
| DOUT | digital out | 50 fF load | Bitstream, 1 for a positive input, valid 50 ns after the rising edge of phase 1 |
| CAL_DONE | digital out | 50 fF load | High once the trim code is final |

The `hebdel` subcircuit takes its pins in this order:

| Position | Pins |
|---|---|
| 1, 2 | VDD, VSS |
| 3, 4 | INP, INN |
| 5, 6, 7 | VREFP, VREFN, VCM |
| 8 | IBIAS |
| 9 | CLK |
| 10, 11, 12 | RST_N, LOAD, MEAS |
| 13 to 17 | TRIM_IN4, TRIM_IN3, TRIM_IN2, TRIM_IN1, TRIM_IN0 |
| 18, 19 | DOUT, CAL_DONE |

The benches instantiate it as
`xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst_n load meas trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 dout cal_done hebdel`.

## Host connections

VREFP, VREFN and VCM must come from low-impedance sources. Every bench drives each of them
through 100 ohm from an ideal level that follows VDD, with 1 pF of pad and package capacitance
on the pin, and no higher source impedance has been simulated. The inputs are driven through
1 kohm per side, IBIAS from an ideal 5 uA source with 10 Mohm across it, and CLK and the control
pins through 100 ohm with 1 ns edges. VCMX, the common mode of the summing nodes, is an internal
divider of VDD and draws nothing from these pins.

Each pin charges the capacitors below once a cycle. The charges are for nominal capacitors
(the wcs corner adds 10%), a reference of VCM +- 0.4 V and inputs within VCM +- 0.4 V.

| Pin | Switched capacitance | Phase | Charge per cycle |
|---|---|---|---|
| VREFP | Cs1 of the side that DOUT selects (0.75 pF), its left-plate wiring and junctions (about 0.08 pF), and Cd2 of one side (0.10 pF) | 2 | 0 to 0.60 pC into Cs1 (0.30 pC for an input at VCM), up to 0.06 pC into the left-plate parasitics and 0.04 pC into Cd2 |
| VREFN | The same capacitors of the other side | 2 | The same, of the opposite sign |
| VCM | The two 50 fF refresh capacitors of each OTA's CMFB, 0.2 pF in all | 2 | The two capacitors of an OTA take equal and opposite charges, so only 0.1 pF times the output common-mode error is left, under 1 fC |
| INP, INN | Cs1 of its side with its left-plate parasitics, through the bootstrapped switch | 1 | Up to 0.66 pC (about 0.33 pC at mid-scale) |

Each reference thus supplies about 0.37 pC a cycle (0.95 uA at 2.56 MHz) for an input at VCM
and never more than 0.70 pC a cycle (1.8 uA). During the search (CAL high) both left plates of
integrator 1 stay on VREFN, so only Cd2 draws charge from the references. The left-plate
wiring is the extracted wiring of integrator 1 (72 to 78 fF, from the speed bench run at
ss_cold at 763ab87-dirty, outside CI).

## Hierarchy

| Cell | File | View |
|---|---|---|
| hebdel | spice/hebdel.spice | SPICE, top level: core, controller and CAL_DONE buffer |
| cal_ctrl | rtl/cal_ctrl.sv, rtl/cal_cosim.sv, spice/cal_cosim.spice | SystemVerilog, co-simulated in ngspice through d_cosim; standard cells through the flow in flow/ |
| hebdel_core | spice/hebdel_core.spice | SPICE: bias mirrors, VCMX divider, control buffers, clock generator, both integrators, comparator, trim DAC |
| stage1 | spice/stage1.spice | SPICE: integrator1 with its gating gates and slow-edge drivers |
| integrator1 | spice/integrator1.spice, layout/integrator1.tcl | SPICE and Magic layout (with ota1 and both bootstrapped switches) |
| integrator2 | spice/integrator2.spice | SPICE |
| ota1, ota2, comparator, clockgen, trimdac, bootswitch | xschem/*.sch, xschem/*.sym | xschem schematic and symbol; ota1 and bootswitch also Magic layout (layout/ota1.tcl, layout/integrator1.tcl) |
| modulator, int_step | model/modulator.sv, model/int_step.sv | Real-number SystemVerilog model of the loop |

## Controller

The controller registers on the rising edge of CLK and reads DOUT from the previous cycle.
RST_N and LOAD pass through two-stage synchronisers. CAL and TRIM change only in cycles in
which INT_RST is high.

| State | Cycles | INT_RST, CAL, HALF | Action |
|---|---|---|---|
| START | 2 after RST_N rises (synchroniser) | 1, 1, 0 | Trim code 10000. With LOAD, takes TRIM_IN and goes to SETTLE |
| SEARCH | 5 trials of 18 (one reset, 16 integrations, decision) | 1 in the reset cycle of a trial, else 0; 1; 1 | For each bit from the top, keeps it while DOUT says the input is still positive |
| SETTLE | 1 | 1 then 0, 0, 0 | Final code applied, CAL_DONE rises |
| RUN | until MEAS | 0, 0, 0 | Conversion |
| MEAS_RESET, MEAS_HOLD, MEAS_EXIT | 1, while MEAS, 1 | reset on entry and exit; CAL 1 while held | Offset monitor with the input shorted and feedback off |

CAL_DONE rises 94 cycles after RST_N rises when the controller searches, within the
96-cycle limit of the specification, and 4 cycles after it with LOAD.

## Power-up

Every capacitor starts at 0 V when the supply ramps. While RST_N is low the controller holds
INT_RST, so both integrators stay in reset with their summing nodes on VCMX and their outputs
shorted. RST_N must rise at least 5 us after VDD reaches its final level, so that the bias
mirrors, VCMX and the reset state of both OTAs have settled before the first trial of the
search. The calibration bench, the only one that runs the search on transistors, ramps the
supply over 2 us and raises RST_N at cycle 18.25, 5.1 us after the ramp. dc_steps leaves 5.0 us
after a 1 us ramp. The benches that start with LOAD (ramp, power, model_agreement) raise RST_N
2.2 us after a 1 us ramp. ramp and power take no figure before cycle 16, and model_agreement
compares from the fifth cycle after the integrators leave reset.

The 5 us rest on one run at ss_cold with the extracted integrator 1, a 2 us ramp and RST_N held
low (the speed deck run for 45 cycles with ngspice at 763ab87-dirty, outside CI), each node read
at the same point of every cycle:

| Node | Within 1 mV of its final level after the ramp ends |
|---|---|
| Bias mirror outputs (IB1, IB2, IBT, IBE) | 0.8 us |
| Output common mode of ota1 and ota2 in reset | 3.5 us |
| VCMX (final 0.2285 V, with 11 mV of ripple within a cycle) | 4.7 us |

VCMX is the slowest and leaves about 0.3 us of margin at ss_cold. tt and ff_hot were not run,
and no shorter wait has been tried with the search.

## Offset calibration

Each trial of the search resets both integrators for one cycle, integrates the shorted input
for 16 cycles and reads the sign of integrator 2 through the comparator. Integrator 2 then
holds the trial gain times the offset seen at that code, plus terms that do not depend on the
offset. The decision point moves by each of those terms divided by the trial gain, and the
chosen code is the nearest one while the sum stays under half a trim step less the distance
of the offset from the code boundary.

| Term | Size | Shift of the decision, input-referred | Source |
|---|---|---|---|
| Trial gain (integrator 2 at the decision per mV of offset seen) | 21.6 to 23.0 per mV | | calibration, 10 samples at ss_cold, extracted, CI run of e832e46 |
| Integrator 1 state after a trial reset, weight 0.34 | at most 0.23 mV | at most 0.08 mV | reset_state, 10 samples at ss_cold, extracted, same CI run |
| Integrator 1 state after the power-up reset, before the first trial | 0.23 to 3.1 mV | up to 1.05 mV | reset_state, same run (open row) |
| Integrator 2 state after a trial reset, weight 1/22 | at most 0.20 mV | under 0.01 mV | reset_state, same run |
| Integrator 2 state after the power-up reset | 1.3 to 3.6 mV | up to 0.16 mV | reset_state, same run (open row) |
| ota2 offset, integrated through Cs2 in every cycle | | up to 0.43 mV | review of the drawn integrator, three samples at ss_cold |
| Half a trim step | | 0.7 mV | trim_range at ss_cold |

Both integrators short their outputs in a trial reset through a bootstrapped switch
(resetswitch, 0.2 kohm at ss_cold). Its boost capacitor charges only while INT_RST is low,
and INT_RST is high from the supply ramp to the first trial, so the power-up reset is made by
the plain pair alone. In the CI run of e832e46 the residual offset is met (1.26 mV worst), but
4 of the 10 samples chose a code next to the nearest, each after a wrong first trial, where
offsets of -0.6 to +0.6 mV met the power-up state. The later trials of every sample decided
right. The trial tables of every sample are in the calibration codes record
(`make calibration-codes`). The offset search on the model (doc/search_yield.md, 1000 draws)
takes the trial-reset states for every trial, so it does not show this first-trial error.

## Results

Every figure below comes from the CI run of e832e46 on a clean clone (`signoff run` on
signoff/integrator1.toml and signoff/hebdel.toml, 77 minutes of wall time on 8 cores), as
`make results-table` writes it from that run. integrator1 is at SIGNOFF PASS and hebdel at
SIGNOFF OPEN, so the whole IP is not signed off: the two power-up reset rows stand open (see
Offset calibration). "extracted" means the extracted layout of integrator 1 (ota1, its CMFB,
the bootstrapped switches, the switches and the capacitor arrays) with every other block as
its schematic, "schematic" a block alone on its schematic, "model" the real-number model with
its parameters from block simulations at the same corner, and "logic" or "flow" the
controller's RTL bench or its routed netlist. Corners are tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Worst is taken over
the corners or samples of the row, typical is the figure at tt. The status words are signoff's.

| Configuration | Verdict | Checks |
|---|---|---|
| integrator1 | SIGNOFF PASS | lock pass, drc pass, lvs pass, pex pass, lef n/a, spec pass, rebuilt n/a, goals n/a, faults pass |
| hebdel | SIGNOFF OPEN | lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults pass |

Rows of the specification:

| Configuration | Row | Limit | Worst | At | Typical (tt) | Source | Status |
|---|---|---|---|---|---|---|---|
| integrator1 | int1_settling_error | at most 0.1% | 0.0041209% | ss_cold | 0.0019978% | extracted | met |
| integrator1 | ota1_dc_gain | at least 60 dB | 65.519 dB | ff_hot | 68.07 dB | extracted | met |
| integrator1 | ota1_phase_margin | at least 55 deg | 65.452 deg | ff_hot | 69.894 deg | extracted | met |
| integrator1 | ota1_cmfb_phase_margin | at least 45 deg | 67.416 deg | ff_hot | 68.722 deg | extracted | met |
| hebdel | ramp_tracking | at most 2% | 0.4868% | tt | 0.4868% | extracted | met |
| hebdel | dc_density | at most 2% | 0.3906% | tt | 0.3906% | extracted | met |
| hebdel | residual_offset | at most 2 mV | 1.2578 mV | ss_cold sample 1 | not run at tt | extracted | met |
| hebdel | offset_before_trim | none, reported | 0.58533 mV | ss_cold sample 1 | not run at tt | extracted | measured on the schematic (stretch) |
| hebdel | trim_range | at least 20 mV | 22.838 mV | ss_cold | 28.145 mV | extracted | met |
| hebdel | sndr | at least 72 dB | 78.45 dB | ff_hot | 79.75 dB | model | met |
| hebdel | sndr_stretch | at least 78 dB | 78.45 dB | ff_hot | 79.75 dB | model | met (stretch) |
| hebdel | model_agreement | at most 10 mV | 0.41783 mV | tt | 0.41783 mV | model and extracted | met |
| hebdel | power | at most 0.70 mW | 0.18499 mW | tt | 0.18499 mW | extracted | met |
| hebdel | int1_settling_error | at most 0.1% | 0.0041459% | ss_cold | 0.0019978% | extracted | met |
| hebdel | ota1_dc_gain | at least 60 dB | 65.519 dB | ff_hot | 68.07 dB | extracted | met |
| hebdel | ota1_phase_margin | at least 55 deg | 65.452 deg | ff_hot | 69.894 deg | extracted | met |
| hebdel | ota1_cmfb_phase_margin | at least 45 deg | 67.416 deg | ff_hot | 68.722 deg | extracted | met |
| hebdel | ota2_phase_margin | at least 55 deg | 74.469 deg | ff_hot | 76.838 deg | schematic | met |
| hebdel | ota2_cmfb_phase_margin | at least 45 deg | 60.628 deg | ff_hot | 61.595 deg | schematic | met |
| hebdel | controller_bench | at most 0 count | 0 count | tt | 0 count | logic | met |
| hebdel | controller_cycles | at most 96 cycles | 94 cycles | tt | 94 cycles | logic | met |
| hebdel | controller_reset | at most 0 count | 0 count | tt | 0 count | logic | met |
| hebdel | controller_route | at most 0 count | 0 count | tt | 0 count | flow | met |
| hebdel | controller_slack_slow | at least 0 ns | 0.344 ns | tt | 0.344 ns | flow | met |
| hebdel | controller_slack_fast | at least 0 ns | 0.114 ns | tt | 0.114 ns | flow | met |

Over the ten samples the offset before trim runs from -0.997 mV (sample 5) to +0.555 mV
(sample 3), from the calibration codes of the same run.

Project rows:

| Configuration | Row | Limit | Worst | At | Typical (tt) | Source | Status |
|---|---|---|---|---|---|---|---|
| hebdel | int1_sum_node_min | at least 0 V | 0.042659 V | ss_cold | 0.077876 V | extracted | met |
| hebdel | int1_step_linearity | -0.1 to 0.1% | 0.0125% | ss_cold | 0.0103% | extracted | met |
| hebdel | int1_reset_sum_cm | at most 5 mV | 0.0963 mV | ss_cold | 0.06035 mV | extracted | met |
| hebdel | int1_reset_out_cm | at most 50 mV | 5.4402 mV | ff_hot | 2.5255 mV | extracted | met |
| hebdel | int1_settling_hot | at most 0.1% | 0.0022487% | ss_cold temp=85 | not run at tt | extracted | met |
| hebdel | int1_settling_hot_wired | at most 0.1% | 0.0021487% | ss_cold gate_wire=30f temp=85 | not run at tt | extracted | met |
| hebdel | int1_reset_state | at most 300 uV | 78.326 uV | ff_hot | 11.607 uV | extracted | met |
| hebdel | int1_reset_state_mismatch | at most 300 uV | 232.64 uV | ss_cold sample 1 | not run at tt | extracted | met |
| hebdel | int2_reset_state | at most 300 uV | 21.108 uV | ss_cold | 0.73755 uV | extracted | met |
| hebdel | int2_reset_state_mismatch | at most 300 uV | 200.37 uV | ss_cold sample 1 | not run at tt | extracted | met |
| hebdel | int1_powerup_state_mismatch | at most 300 uV | 3102.2 uV | ss_cold sample 1 | not run at tt | extracted | pending |
| hebdel | int2_powerup_state_mismatch | at most 300 uV | 3574.5 uV | ss_cold sample 3 | not run at tt | extracted | pending |
| hebdel | ota1_phase1_margin | at least 45 deg | 61.726 deg | ff_hot | 66.942 deg | extracted | met |
| hebdel | ota1_cmfb_phase1_margin | at least 45 deg | 67.172 deg | ff_hot | 67.975 deg | extracted | met |
| hebdel | ota2_phase1_margin | at least 45 deg | 67.801 deg | ff_hot | 70.572 deg | schematic | met |
| hebdel | ota2_cmfb_phase1_margin | at least 45 deg | 54.961 deg | ff_hot | 56.354 deg | schematic | met |
| hebdel | ota1_gain_swing_pos | at least 60 dB | 64.858 dB | ff_hot | 67.238 dB | extracted | met |
| hebdel | ota1_gain_swing_neg | at least 60 dB | 64.86 dB | ff_hot | 67.241 dB | extracted | met |
| hebdel | comparator_correct | at least 1 | 1 | tt | 1 | schematic | met |
| hebdel | comparator_decision_time | at most 50 ns | 15.321 ns | ff_hot | 11.335 ns | schematic | met |
| hebdel | clock_gap12 | 2 to 8 ns | 3.1081 ns | ff_hot | 3.5361 ns | schematic | met |
| hebdel | clock_gap21 | 2 to 8 ns | 3.0017 ns | ff_hot | 3.3955 ns | schematic | met |
| hebdel | clock_lag1d | 1 to 4 ns | 1.9267 ns | ff_hot | 2.134 ns | schematic | met |
| hebdel | clock_lag2d | 1 to 4 ns | 1.8292 ns | ff_hot | 2.0062 ns | schematic | met |
| hebdel | clock_gap_delayed | at least 0.5 ns | 1.1724 ns | ff_hot | 1.3893 ns | schematic | met |
| hebdel | clock_phase_width | at least 180 ns | 192.95 ns | ss_cold | 193.59 ns | schematic | met |
| hebdel | bootswitch_vgs_max | at most 1.32 V | 1.1475 V | ff_hot | 1.0553 V | extracted | met |
| hebdel | trimdac_dnl | at most 0.5 LSB | 0.018061 LSB | ss_cold | 0.011783 LSB | schematic | met |
| hebdel | trimdac_half_step | 0.9 to 1.1 Iu | 1.0017 Iu | ss_cold | 1.001 Iu | schematic | met |

Four circuit and layout faults and one logic fault are planted as patches that the sign-off
applies to a copy: Miller capacitors of ota2 made too small (caught by ota2_phase_margin), the
gate of ota1's CMFB device left open in the layout (caught by LVS), ota1's bias mirror at a
fifth of its width (caught by sndr), integrator 2's bootstrapped reset short left out (caught
by int2_reset_state, 1.76 mV at ss_cold) and a search trial one cycle too long in cal_ctrl
(caught by controller_bench). All five were caught in the CI run of e832e46.

## Model

The model (model/modulator.sv on model/int_step.sv) follows the two-phase settling equations
of *Sigma-delta modulator modeling analysis and design* (Section 2, Eqs. 1 to 3 and 6,
Tables 1 and 2). Each integrator slews while its OTA input exceeds von = I0/gm and then settles
linearly, with the load and feedback factor of each phase. Its parameters are measured at the
run's corner by scripts/model_params.tcl on the extracted integrator 1 (ota1 with its
integrating-phase load, biased from the IP's own mirrors) and on ota2.

| Parameter (sndr_model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1 gm | 75.0 uS | 80.9 uS | 71.0 uS |
| ota1 I0 (slew rate times Cc) | 8.24 uA | 7.18 uA | 9.06 uA |
| ota1 von = I0/gm | 110 mV | 89 mV | 128 mV |
| ota1 A0 (at +-0.55 V) | 68.1 dB (67.2) | 68.0 dB (67.0) | 65.5 dB (64.9) |
| ota1 Cc, Cpin, Cpout | 0.50, 0.74, 0.30 pF | 0.55, 0.75, 0.30 pF | 0.45, 0.75, 0.29 pF |
| ota2 gm, I0, A0 | 34.7 uS, 2.14 uA, 71.6 dB | 40.1 uS, 2.12 uA, 69.7 dB | 31.6 uS, 2.35 uA, 72.4 dB |
| Cs1, Ci1 | 0.750, 3.00 pF | 0.825, 3.30 pF | 0.676, 2.70 pF |
| Usable phase 1, phase 2 | 193.6, 168.4 ns | 192.9, 167.8 ns | 193.9, 168.8 ns |
| Noise at integrator 1's input per cycle, thermal estimate | 285 uV | 252 uV | 322 uV |
| ota1 flicker in 10 Hz to 10 kHz, estimate | 10.6 uV | 9.7 uV | 11.2 uV |
| SNDR at -6 dBFS (with the flicker estimate) | 79.57 dB (79.68) | 81.05 dB (79.72) | 78.81 dB (78.96) |

The thermal noise per cycle corresponds to 25, 22 and 28 uV in the band. The two SNDR
figures of a corner come from different noise draws, so they can differ by a few tenths of
a dB either way.

The thermal noise is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in transient. ota1 and the phase-2 switches are analysed with the
phases held, and the kT/C of Cs1 comes from a `.noise` of the sampling network. The sum is added
to integrator 1's input once per cycle as random samples drawn from the run's seed. The
phase-2 part (270 uV of the 285 uV at tt) is ota1's output noise divided by its gain over the
whole band, which bounds the noise charge that phase 2 leaves on Cs1 from above. ota1's
flicker noise in the band is printed separately and added, as white noise of the same in-band
power, for a second SNDR figure that gates nothing.

![Spectrum at -6 dBFS, model at tt](spectrum_tt.png)

SNDR against input level from the model at tt (`make sndr-levels`, doc/sndr_levels.md, with
the parameters of the sndr_model bench at tt on the extracted integrator 1) peaks at 80.3 dB at
-3 dBFS. Each integrator is held at its OTA's differential output swing, the output at which
the DC gain of its phase-2 integrator has fallen 20 dB below its peak (1.03 V for ota1 and
1.00 V for ota2 at tt, 0.94 and 0.91 V at ss_cold). The loop overloads at -1 dBFS, where SNDR
falls to 73.1 dB and integrator 2 peaks at 0.82 V, below its swing. At 0 dBFS integrator 2
sits at its swing in 9,756 of 65,536 cycles and SNDR reads 49.1 dB. The dashed line has a slope of one. With no input the strongest in-band bin sits
7 dB above the mean in-band bin, and a DC input of 1/256 of full scale puts a tone at fs times
the bitstream mean (10 kHz, the band edge) 20 dB above the mean bin, at -87 dBFS.

![SNDR against input level, model at tt](sndr_levels.png)

## Controller flow

flow/run.tcl takes cal_ctrl through the stock OpenROAD flow of the kit (synthesis, floorplan,
placement, clock tree, routing, finishing) and times the routed netlist with a 5% derate at
each corner alone. The setup slack is large at 2.56 MHz, so both corner figures are the hold
slack. The routed netlist also runs the controller testbench in Icarus, whose activity sets
the power figure.

| Figure (controller_flow) | Value |
|---|---|
| Routing violations | 0 |
| Slow corner (1.08 V, 125 C): setup, hold slack | 18.84 ns, 0.344 ns |
| Fast corner (1.32 V, -40 C): setup, hold slack | 19.51 ns, 0.114 ns |
| Standard-cell area (fill excluded), die | 3,186 um2, 12,147 um2 |
| Power at 2.56 MHz, typical (1.2 V, 25 C), activity of the controller bench | 6.4 uW |
| Power with OpenSTA's default activity, no VCD | 7.4 uW |
| Controller bench on the routed netlist (zero delay) | 0 failed checks |

The setup slack is set by the 20 ns bound on the asynchronous inputs rather than by the clock
period.

## Power

The power bench converts a -6 dBFS tone at tt, 1.2 V and 27 C with integrator 1 extracted and
averages the power drawn from the supply, the references, VCM and IBIAS over cycles 16 to 48:
0.185 mW. The co-simulated controller draws nothing in ngspice, so its routed netlist's 6.4 uW
from the flow (typical library, the activity of the controller bench, which spends most of its
time in searches) is added beside it, for 0.191 mW in all against the limit of 0.70 mW.

## Area

| Cell | Area | Source |
|---|---|---|
| integrator1 (ota1, both input bootswitches, the resetswitch, switches, capacitor arrays) | 69,676 um2 | extracted layout |
| of which ota1 | 14,591 um2 | extracted layout |
| of which one bootswitch, the resetswitch | 1,633 um2 each | extracted layout |
| cal_ctrl | 3,186 um2 of cells on a 12,147 um2 die | flow |
| integrator2, ota2, comparator, clockgen, trimdac, bias, VCMX, stage1 drivers, buffers | about 43,000 um2 | estimate |
| Total | about 0.12 mm2 | estimate |

The estimate for the undrawn blocks takes their device and capacitor area from the netlists
(about 5,800 um2) and scales it by 7.4, the ratio of layout area to device and capacitor area
of the drawn integrator 1. The wiring capacitance of the drawn cells is 1,858 fF in
integrator1, 858 fF of it in ota1, and 68 fF in a bootswitch.

## Plots

The titles of the three plots below name the run and the commit that made them.

![Bitstream density against a slow input ramp, extracted integrator 1, tt](ramp_tt.png)

The ramp density comes from the ramp bench at tt (`make ramp` makes the run and the plot),
with the density at each cycle set against the input 33 cycles earlier (31 for the filter, 2
for the loop).

![Full-scale step of integrator 1, extracted, tt](int1_step_tt.png)

The step is the full-scale step of int1_step at tt from the state extreme, on the extracted
integrator 1 (`make step-plot` makes the run and the plot). Phase 2 opens about 28 ns into the
window. The summing nodes (right axis) stay above 0 V while ota1 slews.

![Integrator 1 layout](integrator1_layout.png)

The layout picture is drawn by `make layout-png` from the cells that `make layout` writes.

## Open items

The open items are listed in `signoff/pending`, which CI prints. The sinc3 decimator and the
chopped first OTA are later work of the specification. The layout is still drawn with a row placer
and a channel router, the gating drivers of stage 1 are not drawn, the search on transistors
runs at ss_cold only, and the power-up reset leaves up to 3.6 mV on Ci (the power-up reset
rows), so 4 of the 10 calibration samples settle one code off the nearest.
