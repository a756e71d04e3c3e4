# Design failures

Each entry is something that did not work on the way, with its cause and the fix.

## Settling sweep chose a point with no time margin
The first chosen point of the first-OTA sweep (6 uA) met the 0.05% error margin but settled to 0.1% only after 160 to 170 ns of the 180 ns usable. Because the error falls exponentially, a margin in error buys only about 5 ns. The sweep now also bounds the time to 0.1% at 80% of the usable time, which moved the point to 8 uA and 100 mV.

## Paper's slewing row and static terms do not balance charge
Table 2 of *Sigma-delta modulator modeling analysis and design* as printed makes the summing node settle exponentially while slewing instead of ramping, Eq. 6 (Vo = Va Fdc) does not agree with the static terms of Table 2, and the cross term of Ceq,s in Table 1 differs from the charge balance of the sampling phase. The model derives all three from charge balance and says so beside each.

## Comparison operators in ngspice control blocks
`(b4 > vmid)` inside `.control` is read as an output redirect ("ambiguous output redirect"), and a `tran` stop time written as an expression was refused. The decks use `gt` and `lt`, and compute each stop time with `let` and pass it as `$&t_stop`.

## Sweep record named the wrong overdrive
A table loop in the sweep script reused the variable that held the chosen von, so the record said 300 mV. The loop variable was renamed.

## Density test cases read 4.7% for a 5% error
The test generator changed the input on the row at the start of each cycle and stopped one row short, so linear interpolation mixed the next cycle into boundary samples and dropped the last cycle. The input now changes just after the cycle start and the rows run through N cycles.

## Variables lost between transient runs
In int1_step the full-scale ratio was computed in the first transient and read in the second, but a `let` vector lives in the plot of its run and is gone once the next `tran` makes a new plot. The deck keeps it in the const plot.

## Summing node below VSS with 5 to 10 ns reference edges
With the reference-switch gates of integrator 1 rising in 1 to 2 ns, the summing node fell to -0.13 V in the full-scale step from the state extreme at tt, and with 8 to 12 ns edges it still fell to -0.07 V. The left plate moves 0.8 V, so Cs1 asks for about 60 uA while ota1 slews its output at about 16 V/us, which pulls only about 48 uA through Ci1. The weak devices of the turn-on drivers were lengthened (20 and 24 um) for 35 to 55 ns edges. In the sign-off run the summing node then stays at or above 0.018 V (ss_cold, 0.11 V at tt and ff_hot), and the settling error stays near 0.001%.

## Wide single-finger PMOS carried almost no current
A single-finger PMOS of W = 48 um carried 0.9 uA instead of 34 uA, because the PSP model of the kit breaks down above about 10 um per finger. Every wide device is split with ng so each finger stays at or below 9 um.

## Plain two-stage OTA gave 58 dB at ff_hot
The NMOS output resistance of the kit is poor at any length, so a plain two-stage OTA reached only about 58 dB at ff_hot. The first-stage NMOS loads are cascoded and the second-stage NMOS has a short channel, whose VGS leaves room for the cascode.

## Cascode bias with a zero-current state
The cascode gate was made from VBP and VBP through a cascode on VBC, which has a state with no current, and ota2 landed in it at ss_cold. The cascode gate now comes from the diode stack of the IB pin.

## CMFB replica missed the output common mode by 90 mV
At ff_hot the CMFB transconductor sat at 0.95 V VDS against 0.2 V for its replica, so VCMB did not match and the output common mode was 90 mV off. A cascode on the transconductor brings the error under 16 mV.

## Loop benches fell into an all-off operating point
Giving CMC its DC level through 1 Tohm failed, because gate and off-switch leakage won and the OTA latched. DC servos with an inductor and a behavioural source made the operating point fall back to a transient one that found an all-off state. The benches close the DC loops resistively (10 Gohm feedback, 100 Mohm to VCMX and on CMC) and use .nodeset.

## Common-mode injections leaked between copies
All double-injection copies ran in one .ac, and the 1 A common-mode injection of one copy reached the others through their shared 100 ohm host nodes. Each copy now has its own host sources. The common-mode phase referenced at 10 Hz also came out 360 degrees off, so the bench reads the principal phase at crossover.

## CMFB switch charge lifted the output common mode
Charge injection from long NMOS switches on CMC lifted the output common mode in phase 2 at ff_hot by 70 mV in ota1 and 150 mV in ota2 (25 fF caps). Small NMOS-only switches are used at CMC and VCMB, matched small transmission gates at VCM and the outputs, and ota2's caps were raised to 50 fF.

## Input-pair offset above 0.5 mV
With a 28 um pair the offset sigma was 0.52 to 0.54 mV, since the loads add gm_L/gm1 = 0.93 of their own. The pair is now 36 um, giving 0.43 to 0.48 mV in 80 samples.

## Comparator wrong at -1 mV
The StrongARM drove the NAND SR latch directly, and the input load of the latch changes with its state, so at tt a -1 mV input was read as positive. Inverters now buffer the StrongARM outputs.

## Comparator outputs drooping together
With larger latch devices both StrongARM outputs drooped to 0.45 to 0.54 V before parting and tripped both buffers. A stronger PMOS latch pair, a starved tail and buffers that trip at 0.26 to 0.36 V fixed it.

## Comparator offset of 2.7 mV from the latch
The first sizing gave an offset sigma of 2.7 mV, mostly from the latch devices. A 0.3/2 um tail (pair in weak inversion), a 12/1 um input pair and 3/1 um latch NMOS bring it to 1.6 mV in 20 samples at ss_cold.

## Delayed phase fell only 0.23 ns before the other phase rose
At ff_hot P2D fell 0.23 ns before P1 rose, because the NOR of the non-overlap latch fed back directly. A weak pull-up stack in the NOR delays only the start of each phase, giving 1.2 to 1.8 ns.

## Bootstrapped switch resistance spread
The NMOS alone spread 30% in on-resistance at ss_cold through the body effect. A 1 um PMOS helper overshot to 31% at ff and 1.08 V, and a 0.5 um helper keeps the spread at 17% or less.

## Trim DAC half step and unit current
The HALF step read 0.95 units at ff_hot because the NMOS dump leaked about 2 nA, so the dump is a PMOS. The unit current was 8.7% high at ss from the VDS difference across a weakly inverted 2/4 um NMOS mirror, so the mirror is 0.5/10 um and within 0.3%.

## Whole-IP simulation three times slower than planned
Twenty cycles of the whole IP at ss_cold took 181 s of CPU with reltol = 1e-4, about 9 s a cycle against an estimate of 3 s, which would put dc_steps at 47 minutes a corner. With reltol = 1e-3 the same run took 97 s.

## Summing nodes ran away after reset at a large trim code
In trim_range at code 0 the summing nodes of integrator 1 rose to 0.73 and then 1.1 V after the reset was released, and the drift read -20 mV where a positive offset was expected. During reset the inputs of ota1 were tied to VCMX and its outputs to each other, but 1.4 uA of trim current still drove the first stage into saturation, the output common mode left VCM and each Ci took a wrong common-mode charge. Once the CMFB pulled the outputs back, the summing nodes followed through Ci1 above the range of the PMOS pair, which then held them there. A reset switch across the first-stage outputs (TRP, TRN) of each OTA fixed it, and the drift became linear at 9.7 mV a cycle.

## Trim range too wide
With 1 uA into the trim DAC the range read 39 mV at tt, about 1.4 times what 31 Iu / gm1 gives (62 nA, 71 uS), so one code step was 2.5 mV and the search would round to 1.25 mV. The DAC now takes 0.75 uA, for 26.4 mV at tt and 21.6 mV at ss_cold (LSB 1.4 mV).

## Timestep collapse at a clock edge in the ramp
The ramp bench stopped with "Timestep too small" at a rising CLK edge (at cycles 96.5, 110.5, 168.5 or 248.5 depending on the options), with the trouble node at VCM or VREFP. A step limit of 1 ns carried it through at the time. After the trim DAC got its common-mode sinks, trim_range died the same way at tt (1.17465 us, 2.8 ns after CLK fell) and at ss_cold, with the 1 ns limit in place.

We traced the trim_range case under gdb with a log of every Newton iterate. While P1D fell, one retry of a rejected 0.24 ns step moved the TOPGATE nodes of integrator 2's bootstrapped switches by about -2300 V in one update. Five iterations later the supply current read 5.7e20 A, and the first invalid operation was a square root of a negative number inside the PSP model of integrator 2's output reset switch. The PSP model of the kit has no voltage limiting, so nothing bounds a Newton update. The OSDI devices evaluate at the last iterate, which ngspice does not restore after a rejected step, so every smaller retry started from NaN until the step reached 1.25e-21 s. The trouble node it names is only the first unknown after the source-driven nodes, so VCM and VREFP were false leads.

Large updates happen in every whole-IP run, at the comparator latch, at stack nodes inside the kit cells and at the bootstrap gates. A larger step limit makes them larger (up to 320 V with none), and a tighter truncation-error control makes them smaller. Every configuration now runs with trtol=1, which cost 4% in the speed bench at ss_cold (reltol 1e-4 cost 90%), and keeps the 1 ns limit. With it the largest update in the failing case was 17 V and trim_range runs through at every corner. The hazard is reduced, not removed, so a new collapse must be read the same way rather than taken at its node name.

## Whole-IP benches ran past their time limits in CI
The sign-off of the layout work took 47 minutes on this machine, but in CI the ramp did not finish within its 45 minutes at tt and dc_steps not within 60 minutes at ss_cold, about 1.6 to 1.8 times the time measured here. The limits had been set at 1.5 to 2 times a run on an idle machine. The waits after the supply ramp were cut to what the bias needs (VCMX within 1 mV 11 cycles after a 2 us ramp at ss_cold, so RST_N rises at 18 cycles), dc_steps judges two segments of 60 cycles instead of 90, the ramp covers 180 cycles instead of 270, and the limits are about three times the idle run.

## Trim range under 20 mV after the common-mode sinks
With M34 and M35 taking the sixteen mid-code units from each output, the range at ss_cold fell from 20.65 to 19.5 mV on 0.79 uA. The trim bias was raised to 0.875 uA (3.5 um / 2 um).

## Bootstrapped gate over the supply
The gate of the input switch reached 1.387 V above OUT at ff_hot, because the gate rose in well under a nanosecond while OUT still lagged IN by up to 0.8 V at the start of tracking. M6, which connects the boost capacitor to the gate, was made weak (0.3 um / 0.5 um). The gate now rises over a few ns, so OUT catches up first, and vgs_max reads 1.20 V at ff_hot, 1.14 V at tt and 1.06 V at ss_cold with the on-resistance and tracking unchanged (bootswitch_ron).

## Power-up latch of ota1 at ss_cold
With the reset released at 1.37 us after a 0.5 us supply ramp, the summing nodes sat 128 mV above VCMX and the outputs 539 mV above VCM at the release, and the walk to the extreme ended at -0.735 V instead of -0.642 V. Ci1 lifts the summing nodes during the ramp, which turns off the PMOS pair and the NMOS switches to VCMX together. Two PMOS switches from the summing nodes to VCMX, on INT_RSTB, conduct there. With them the same release gives 0.03 mV and 117 mV, and int1_step now holds the reset for 12 cycles and prints both errors before the release.

## Loop benches held the wrong phase levels
The B-sources that held the phases read `v(VDD)*{2 - phase}`, which ngspice pasted as bare text, so P1 sat at 0.4 V in phase 2 at every corner. The expressions are bracketed. A 100 Mohm path from CMC to VCMB also latched ota1's outputs at VSS at ff_hot, because the CMFB switches leak several nA; CMC now gets VCMB plus the output common-mode error through 3.9 Mohm, close to what the refresh capacitors give on average.

## CMFB loop record turned over by 180 degrees
Resistors across each Ci fed the output common mode back to the input pair and closed a positive common-mode loop through the tail, so the CMFB record started near +180 degrees. The summing nodes now see VCMX plus 1/22 of the differential output through 520 kohm, about 1/(fs Cs1), which leaves their common mode on VCMX.

## Channel tracks coupled the CMFB node to the clocks
In the first drawing the routing tracks sat 0.3 um apart, and the extracted integrator 1 showed 25 fF from CMC to GN, 25 fF from CMG to P1 and 30 fF from the left plate of one side to the right plate of the other. In reset the output common mode then sat 144 to 215 mV above VCM, and the small step drifted by 1.5% over a long phase 2. The tracks are now 1.5 um apart, and a high-impedance net never gets a track next to a switched one.

## CMFB node beside a clock in the pin corridor
With the tracks 1.5 um apart the extracted integrator 1 still held the output common mode 100 to 150 mV above VCM in reset (128 mV at tt). ota1's pins dropped to the integrator channel in a corridor at 0.6 um pitch, where the CMC drop ran beside P2B (7.6 fF) and the CMG drop beside TRP (8.3 fF), and both CMFB nodes also had tracks in the channel. CMC and CMG are now labelled on ota1's side and run through no corridor or integrator track, and the corridor has fixed columns 1.2 um apart with VSS shield columns between the groups. The CMFB node now sees 1.0 fF of clock wiring (0.7 fF of it P1, inside ota1), and int1_reset_out_cm reads 2.5, 4.5 and 5.4 mV at tt, ss_cold and ff_hot.


## DC segments shorter than the density window
dc_steps was cut to two segments of 60 cycles, but the sinc^2 density window spans 63 cycles, so the density script refused both segments and the row gave no value in the CI run. The segments are 85 cycles now, after a start with LOAD.

## Ramp judged over less than its range
The ramp cut to 180 cycles started at -0.62 FS at cycle 0, so by the time the density filter was full the input had already reached -0.2 FS and the row judged only -0.2 to +0.5 FS. The input now holds -0.62 FS for 45 cycles and then ramps to +0.62 FS over 180 cycles, so the whole span from -0.5 to +0.5 FS is judged.

## Residual offset over 2 mV on the extracted integrator
With integrator 1 extracted, every offset before trim came out negative (-0.9 to -2.7 mV), and the search chose one or two codes above the nearest in 6 of 10 samples, leaving 2.44 mV in sample 10. On the schematic two samples chose the nearest code (0.33 and 0.28 mV left), and a run at reltol 1e-4 moved the offsets by 0.002 mV.

The systematic part came from the drawn wiring. A working bench without mismatch at ss_cold (the trim_range deck at code 16 with HALF high, drift over 16 cycles) read -2.00 mV before trim on that layout. The right plate of the INN side had 5.7 fF to GVC and 4.2 fF to GVG against 2.7 and 2.7 fF on the INP side, the summing nodes and TRP/TRN saw INT_RST on one side only, and the CMFB node sat beside P2B. With the CMFB nodes off the integrator channel, a fixed track order in which each pair shares its neighbours, VSS shields, gate tracks below the plates they switch and the drain, gate and source drops of a switch apart, the same bench read -0.03 mV. With the capacitor arrays redrawn as mirrored rows, the fixed ota1 order and centred gate drops it reads +0.10 mV. In the CI run of c3beb51 on the redrawn layout, the ten samples read -0.37 to +0.71 mV before trim, but the search chose one code off the nearest in 4 of them (two above, two below) and sample 7 kept 2.17 mV. The extracted devices are numbered anew, so a sample does not necessarily draw the same mismatch as before.

The row has been run on three designs: it was met at 1.40 mV on the schematic of the first cut and missed at 2.44 mV on the first drawn integrator and at 2.17 mV on the redrawn one. With the systematic offset gone, the one-code decision error of the search (up to one LSB, about 1.1 mV at ss_cold, on top of up to half an LSB) is what is left.

## Integrators left reset with charge on Ci
In reset the summing nodes and the first-stage outputs (TRP, TRN) of each OTA are shorted, so the second stage runs open loop and drives its own offset current, and the current of the first stage's offset and of the trim DAC through the TRP-TRN short, into the output short. The plain pair across the outputs (4/0.5 um NMOS and 8/0.5 um PMOS in integrator 1) is near threshold at mid-supply at ss_cold, so that current left a differential charge on Ci1 which integrator 2 sums in every trial of the search. The reset_state bench reads it at the end of a one-cycle reset at zero trim after a trial at code 0 and at code 31.

- First reading: the bench read the charge a quarter cycle after the release, as the calibration bench reads its start. It gave 6 to 9 mV at every corner even with a strong short, because after the release the summing nodes move to the OTA's offset at that code and draw charge from Ci in proportion. That part scales the trial gain and does not move the decision point, so the bench now reads at the end of the reset, 2 ns before INT_RST falls, and runs the reset itself at zero trim.
- Attempt 1: a second copy of the input bootswitch (0.74 kohm at ss_cold) across each pair of outputs. At the end of the reset, integrator 1 read 63 to 779 uV and integrator 2 58 to 1,129 uV in the ten samples at ss_cold, where the plain pair alone gave 17.6 and 1.75 mV without mismatch after a reset at code 31. Missed.
- Attempt 2: resetswitch, the same bootstrapped circuit with an 8/0.13 um main device in four fingers (0.2 kohm at ss_cold, the gate boosted to 1.46 V from 1.08 V). Integrator 1 reads 18 to 233 uV and integrator 2 60 to 200 uV in the ten samples at ss_cold, 12 and 1 uV at tt, 78 and 2 uV at ff_hot (signoff sim of reset_state on the extracted integrator 1). Met. A 16/0.13 um device with a 0.49 pF boost capacitor gave 82 ohm in a separate switch deck, for a later margin if the search needs it.
- The power-up reset was not covered by either attempt. INT_RST is high from the supply ramp until the first trial, so the boost capacitor of resetswitch never charges and the plain pair alone makes that reset. The CI run of 8c8ddd5 met residual_offset (1.26 mV worst) but 4 of 10 samples chose a code next to the nearest, each after a wrong first trial, and integrator 1 read up to 3.1 mV a quarter cycle after the power-up release. reset_state now also reads the end of the power-up reset: 0.23 to 3.1 mV (integrator 1) and 1.3 to 3.6 mV (integrator 2) in the ten samples at ss_cold, so those two rows stay open.

## Mirrored switches moved the right-plate coupling
To mirror the switch row of integrator 1, drain and source of the INN-side switches were exchanged. Their right-plate drops then ran beside gate drops that sat right of the device centre, and RPN took 1.0 fF from GVC and 1.05 fF from GVG against 0.28 and 0.21 fF on RPP. The switches keep their terminal order, and the gate drop of a single finger now sits over its contact in the centre, which gives 0.21 to 0.28 fF on both plates. The mirrored CMFB switches of ota1 (nf = 1) stay, since their gate drops are centred too.

## Held-phase noise copy read gate current as flicker
The noise copy of integrator 1 first tied the summing nodes to VCMX through 1 Gohm bleeds. The shot noise of the gate current of the input pair and of the phase-2 switches was then integrated on the floating nodes, and the input-referred excess over white noise in 10 Hz to 10 kHz read 42 uV at tt and 72 uV at ff_hot, which took the SNDR with the flicker estimate to 71.5 dB at ff_hot. Per-device contributions of `.noise` showed the gate current at 60 to 70% and true flicker at 13 to 16 uV. The gate leakage also lifted the summing nodes 50 to 150 mV above VCMX. In the running modulator Cs1 ties each summing node to VCMX through 1/(fs Cs1), so the bleeds are now 520 kohm, and the flicker estimate reads about 11 uV.

## Model against transistors without the core's offset
The first agreement run gave 43 mV rms, with an error that grew by about 0.7 mV a cycle. With the bitstream forced, the model's integrator 1 runs open loop, so an offset it lacks accumulates. The transistors carried -3.1 mV at the stored code 16 with HALF low. The bench now measures that offset on the analog core with the input shorted (the trim_range deck at code 16) and gives it to the model as ota1_vos, which brought the figure to 8.8 mV at tt.

## Bias slip that the model could not see
The planted slip in ota1's bias mirror (IB1 at a fifth of its current) first left model_agreement at 4.3 mV, because the ota1 block benches fed ota1 from their own 2.5 uA source and the transistors still settled in time. The block benches now bias ota1 and the trim DAC from hebdel_bias, so the slip reaches the model's parameters (I0 1.8 uA against 8.2 uA) and its SNDR falls to 47.9 dB at tt, which sndr catches.

## Unbiased ota1 multiplied its output capacitance
The capacitance deck of the model parameters unbiases ota1 to read its passive loads. At ff_hot the floating first stage let the output devices conduct, which multiplied Cc, and Cpout read 3.8 pF. The deck now ties TRP and TRN to VSS and subtracts Cc, and Cpout reads 0.32 to 0.34 pF at every corner.

## xschem rewrote the schematic it made a symbol from
`xschem make_symbol` in batch also saved the schematic, and changed it. `make symbols` now copies each schematic into build/symbols and makes the symbol there.
