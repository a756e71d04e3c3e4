Design review
=============

Hebdel is a second-order CIFB switched-capacitor modulator with a two-stage Miller first
OTA, bootstrapped input switches and a 5-bit trim DAC that an on-chip controller searches at
power-up. Its architecture was reviewed before any circuit existed, against the
specification alone. Each DR finding below was worked through with a concrete case and fixed
in the architecture before design work started, R-1 and R-2 came from a second reading, and
the FC findings from the review of the first cut. The last column names the bench or run
that shows each case, and the results are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A full-scale step opens phase 2 with only Cpout and the Miller path holding ota1's
       output, so Eq. 1 of the settling model gives 0.36 to 0.55 V per side at the summing
       node. From VCMX = 0.25 V that is below VSS, where the off NMOS switches leak
       signal-dependent charge, and a comparison with a long phase 2 carries the same leak.
     - blocks a requirement
     - Va(0) budgeted with the real Cpout. The turn-on of integrator 1's phase-2 reference
       and short switches is slowed (35 to 55 ns gate edges, since 8 to 12 ns still left the
       node at -0.07 V), and FC-1 later set that edge by a capacitor and a mirrored current.
       The summing node must stay at or above 0 V at every corner.
     - int1_step from the state extreme, with the rows int1_sum_node_min and
       int1_step_linearity at every corner. The lowest summing node read 0.043 V (ss_cold,
       extracted) in the CI run of c3beb51
   * - DR-2
     - The controller ran with the transistors only in the calibration bench at ss_cold, so
       the DOUT path into its register, the control buffers and CAL_DONE were never shown at
       tt or ff_hot.
     - blocks a requirement
     - dc_steps started from a supply ramp and RST_N, ran the co-simulated search, checked
       CAL_DONE and then applied the DC steps. On the extracted integrator the search made
       dc_steps the longest run of CI, so it now starts with LOAD like the other whole-IP
       benches, and the search on transistors runs at ss_cold only.
     - calibration (ss_cold), controller_sim; the search at tt and ff_hot on transistors is
       no longer run
   * - DR-3
     - A search that keeps a bit while the offset still reads positive truncates to the
       code below, up to one LSB (1.4 mV at ss_cold). In CAL both Cs2 and Cd2 moved onto
       ota2's virtual ground, so its offset entered at 12 Vos2 instead of 8 Vos2. Six to
       twenty percent of sets of ten samples then exceed 2 mV.
     - likely to miss residual_offset
     - HALF adds one unit source during the search only, so code 16 is exactly zero and the
       search rounds to nearest on the model. The right plates of Cd2 stay on VCMX in CAL.
     - controller_sim in both signs, and calibration (10 samples at ss_cold), where the
       search on transistors still chose a code next to the nearest in 4 samples (FC-6)
   * - DR-4
     - A switch across each Ci, or a supply ramp with Ci discharged, puts ota1's inputs at
       VCM (0.54 V at ss_cold), where the PMOS pair has no headroom, and each trial loses
       2 to 8 of its 16 cycles. The calibration bench left no time for power-up.
     - likely to miss residual_offset
     - Differential reset (one switch across the inputs, one across the outputs). While
       RST_N is low INT_RST is held with the VCMX and virtual-ground switches closed, so each
       Ci starts at VCM - VCMX. RST_N rises at least 5 us after the supply ramp ends, as the
       datasheet states under Power-up.
     - every whole-IP bench, each from a supply ramp with every capacitor at 0 V. calibration
       raises RST_N 5.1 us after its 2 us ramp and dc_steps 5.0 us after its 1 us ramp
   * - DR-5
     - Stability was shown in phase 2 only. In phase 1 ota1 works near unit feedback with
       Cs2 as load, and a reset switch across Ci would close a loop at unit feedback behind
       the switch resistance, 29 to 41 degrees for ota1.
     - risk
     - The differential reset removes that loop. The loop benches also print the phase-1
       margins of the differential and CM loops, designed for at least 45 degrees, with the
       feedback factor computed from the real Cpin.
     - ota1_loop, ota1_cm_loop, ota2_loop, ota2_cm_loop (phase1_margin_deg), held at 45
       degrees by the four phase-1 rows since FC-7
   * - DR-6
     - At 3.5 s a cycle the 512-cycle ramp alone takes 30 minutes, and it started after
       every other row. Faults, layout checks and builds were not counted.
     - risk to CI time, and the 30-minute aim is missed
     - The ramp is 241 cycles (45 cycles of hold, then 180 of ramp), the whole-IP speed is
       timed at ss_cold before lengths are set, rows run longest first and LOAD skips the
       search where calibration is not measured.
     - speed bench and the run-time table of the README. CI took 65 minutes on 8 cores for
       c3beb51 and 69 minutes for 064a55a, because the whole-IP benches on transistors take
       about 340 CPU minutes
   * - DR-7
     - The trim range is the unit current over gm1, so it is smallest where gm/Id is
       largest, at ff and -40 C, a point no locked corner visits.
     - risk
     - The unit current is sized for 20 mV at ff and -40 C.
     - trim_range at every corner, and 22.2 mV at ff, 1.32 V, -40 C in the corner crossings
   * - DR-8
     - signoff fails a one-sided figure that looks like a missing unit prefix. A model
       agreement under 0.32 mV against 10 mV would trip it.
     - minor
     - model_agreement lists int1_rms_error_mv in as_printed, since the figure is within a
       factor of 1.6 of that bound.
     - model_agreement, 0.50 mV at tt (model and extracted) in the CI run of c3beb51, and
       8.8 mV before the integrator-1 channel was redrawn
   * - R-1
     - The specification binds settling error, ota1 DC gain, ota1 phase margin and CMFB
       margin after extraction at every corner, but the drawn integrator had only one
       extracted row (settling). Wiring could take the CMFB margin from 50 to 35 degrees while the
       extracted step still settles, and the loop benches break the loop inside the drawn cell.
     - blocks a requirement
     - The integrator-1 configuration holds all four rows at every corner on the extracted
       netlist. ota1 brings its CMFB loop out as two pins (CMC, CMG) and is drawn and
       extracted as a cell of its own, and the loop benches break both loops inside the
       extracted integrator 1 (FC-9).
     - the integrator-1 configuration, SIGNOFF PASS in the CI run of c3beb51 with 0.0038%
       settling, 65.5 dB gain, 66.2 degrees phase margin and 67.5 degrees CMFB margin at
       the worst corners
   * - R-2
     - int1_step compares a nominal phase 2 with a long one. Charge that leaks early, when
       the summing node dips below VSS, is lost in both, so the error reads near zero while a
       full-scale step comes out short, which is signal-dependent distortion.
     - blocks a requirement
     - The step is also held to a summing-node minimum of 0 V and to a full-scale step
       within 0.1% of a scaled eighth-scale step, at every corner on the extracted netlist.
     - int1_step rows int1_sum_node_min and int1_step_linearity

Review of the first cut
-----------------------

A review of the landed first cut found four circuit faults that show up at the crossings or
once the core is drawn (FC-1 to FC-4) and five bench faults that let a row pass or fail for
the wrong reason (FC-5 to FC-9). Figures below come from the schematic unless they are marked
extracted, and each names its run. The CI run of c3beb51 is the sign-off run on the redrawn
integrator 1 that the datasheet quotes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The slowed reference-switch edge came from 0.15/20 and 0.15/24 um drivers pushing
       about 0.1 uA into 7 fF, so 20 fF of wiring took the settling error at ss, 1.08 V,
       85 C to 17%.
     - blocks a requirement once drawn
     - Each driven gate has a 200 fF cap_cmim and a 1.5 uA starved driver mirrored from
       IBE, which comes from the same reference as ota1's tail. The gating and drivers sit
       in stage1, outside the drawn cell, with a gate_wire estimate.
     - int1_settling_hot and int1_settling_hot_wired (30 fF on every driven gate), 0.0020%
       and 0.0019% at ss, 1.08 V, 85 C (extracted, CI run of c3beb51)
   * - FC-2
     - The trim DAC put 31 units of common-mode current into ota1's first stage, which
       moved the output common mode 40 to 60 mV low and took the gain at -0.60 V to 59.8 dB.
     - likely to miss a row
     - M34 and M35 sink the sixteen mid-code units from each output, so the DAC is
       common-mode neutral within one unit. The loop benches run with the DAC attached.
     - ota1_gain_swing_pos and ota1_gain_swing_neg (at least 60 dB at +-0.55 V) at every
       corner, 64.9 dB at worst (ff_hot, extracted, CI run of c3beb51), and int1_step
       (extreme_cm_mv)
   * - FC-3
     - M2P (3.5/0.3 um at 35 uA) needed 0.2 V, so OUT1P had no margin at the -0.64 V extreme
       at 1.08 V hot.
     - risk
     - M2P and M2N are 7/0.3 um in two fingers, which lowers their saturation voltage. The
       coefficients and the block structure are unchanged, so no new architecture review was
       needed.
     - ota1_gain_swing rows, crossings at ss and ff, 1.08 V, 85 C
   * - FC-4
     - ota1 latched during the supply ramp at ss_cold and the reset could not clear it, so
       the ss_cold figures of int1_step were not taken from a proper reset.
     - risk
     - Two PMOS switches from the summing nodes to VCMX on INT_RSTB. int1_step holds the reset
       for 8 cycles and prints the summing-node and output common mode before the release.
       Released at 1.37 us, the outputs sat 539 mV above VCM without them and 117 mV with
       them. On the extracted cell clock wiring beside CMC held the outputs 100 to 150 mV
       above VCM in reset, and with CMC and CMG kept off the integrator channel they sit
       2.5 to 5.4 mV above it (CI run of c3beb51).
     - int1_reset_sum_cm and int1_reset_out_cm at every corner
   * - FC-5
     - int1_step_linearity read a constant charge per transfer (about -17.5 e/V) as
       nonlinearity.
     - wrong fail, wrong pass possible
     - A third run takes a zero-size step from the same state, which is subtracted from
       both steps, and the figure keeps its sign. The ratio is computed in Tcl.
     - int1_step_linearity (-0.1 to 0.1%), 0.014% at worst (ss_cold, extracted, CI run of
       c3beb51), and scripts/linearity.tcl with its tests
   * - FC-6
     - The search chose a code next to the nearest in five of ten samples.
     - margin, now a miss of residual_offset
     - Not fixed. The calibration post prints the chosen and nearest code of every sample,
       and `make calibration-codes` writes the table. A sample at reltol 1e-4 against 1e-3
       moved the offset before trim by 0.002 mV and the residual by 0.002 mV, so the
       simulator is not a source. On the first drawn integrator the wiring added a
       systematic -2.0 mV before trim at ss_cold, which the redrawn channel and capacitor
       rows remove (+0.10 mV without mismatch). On the redrawn integrator the search still
       chose one code off the nearest in 4 of 10 samples (two above, two below), and sample
       7 kept 2.17 mV.
     - calibration (10 samples at ss_cold, extracted, CI run of c3beb51), the calibration
       codes table, and the pending rows residual_offset and search_decision
   * - FC-7
     - Figures printed by comparator_decision, clockgen_phases, bootswitch_ron,
       trimdac_steps and the phase-1 margins were judged by no row.
     - checks that cannot fail
     - Each is a project row with its limit from the timing budget or the block's purpose.
       The bootstrapped gate read 1.387 V at ff_hot and M6 was made weak. It now reads
       1.15 V at ff_hot on the extracted bootswitch (CI run of c3beb51).
     - comparator_correct, comparator_decision_time, clock_gap12, clock_gap21, clock_lag1d,
       clock_lag2d, clock_gap_delayed, clock_phase_width, bootswitch_vgs_max, trimdac_dnl,
       trimdac_half_step, the four phase-1 margin rows
   * - FC-8
     - The arithmetic that combines, wraps or picks inside the decks had no tests, and a
       planted fault read -69.75 degrees between +5.0 and -5.3.
     - risk
     - Loop gain and margin, drift to offset, the smaller of two ranges, the linearity
       ratio and the power sum are Tcl scripts with tcltest cases (known answers, wraps,
       no crossing, garbled and missing input).
     - make test (the values, loopgain, offset, power, linearity and calibration tests)
   * - FC-9
     - The loop benches copied the integrator network by hand.
     - risk
     - ota1_loop and ota1_cm_loop instantiate integrator1 with its phases held and break the
       loops at GP/GN and CMC/CMG, so the same decks run on the extracted cell.
     - ota1_loop and ota1_cm_loop in both configurations
   * - DM-1
     - Integrator 1 left reset with 4 to 6 mV on Ci1, because the second stage drove its
       offset into a weak output short, and integrator 2 summed it in every trial.
     - missed residual_offset (2.17 mV)
     - Both integrators short their outputs through a bootstrapped resetswitch (0.2 kohm
       at ss_cold). Reset states 18 to 233 uV (integrator 1) and 60 to 200 uV (integrator 2)
       in ten samples at ss_cold, extracted.
     - reset_state rows; residual_offset met at 1.26 mV worst in the CI runs of 8c8ddd5 and
       e832e46. The power-up reset is still made by the plain pair (up to 3.1 mV on Ci1),
       held by two open rows
   * - DM-7
     - The model never limited an integrator's output, so its overload figures were those
       of an ideal loop.
     - wrong overload figures
     - Each integrator holds at its OTA's swing, measured by the block simulations at the
       run's corner; the level sweep was rerun (overload at -1 dBFS, 49.1 dB at 0 dBFS).
     - model tests (clamp case), sndr_model, make sndr-levels
   * - DM-8
     - The documents did not say whether the whole IP signs off.
     - misleading
     - The README opens with the block diagram, the rows of the specification from the CI
       run of e832e46 with worst and typical figures, and both verdict lines. Records and
       plots name their run and commit, and the review and the datasheet follow the runs.
     - make results-table; int1_step at the crossings is still open (crossings_int1_step)
   * - DM-9
     - The results tables gave sample 1's offset before trim (0.585 mV) as the worst.
     - misleading
     - A sentence under each table gives the range, -0.997 to +0.555 mV, from the
       calibration codes of the same run.
     - Calibration codes record
