# Hebdel

Hebdel is a second-order, fully differential switched-capacitor delta-sigma modulator for the
analog front end of a low-power microcontroller, in IHP SG13G2 with sg13_lv MOS devices and
cap_cmim capacitors only. It samples at 2.56 MHz with an oversampling ratio of 128 (10 kHz
band), runs from 1.08 to 1.32 V and -40 to 85 C, and trims its own input offset at power-up
with a 5-bit current DAC searched by an on-chip controller. Full scale is 0.8 V differential
peak, set by the host's VREFP - VREFN.

Every analog block is a transistor-level schematic, and the first integrator with its OTA
and bootstrapped switches is drawn in Magic and simulated from its extracted netlist in
every whole-IP bench. The calibration controller is synthesisable SystemVerilog that runs
inside the transistor simulations by co-simulation and goes through the kit's OpenROAD
flow. A real-number SystemVerilog model of the loop, with its parameters from block
simulations at each corner, carries the SNDR.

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

## Results

The rows of the specification as the CI run of e832e46 on a clean clone judged them. Worst is over the
corners and mismatch samples of the row, typical is the figure at tt where the row runs
there. "extracted" means a whole-IP or integrator bench on the extracted layout of integrator 1
with every other block as its schematic, "model" the real-number model with parameters from
block simulations at the same corner. The table is made by `make results-table` from that
run's signoff output.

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

The last lines of `signoff run` in that run:

```
SIGNOFF PASS integrator1: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN hebdel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Every row of the specification is met, and the whole IP is at SIGNOFF OPEN, not signed off:
two project rows stay open, the charge that each integrator keeps at the end of the power-up
reset (int1_powerup_state_mismatch and int2_powerup_state_mismatch, up to 3.1 and 3.6 mV
against 0.3 mV at ss_cold), which makes 4 of the 10 calibration samples settle one code off
the nearest. The project rows, the pins, hierarchy, controller states, area and plots are in the
[datasheet](doc/datasheet.md). What is still open is listed in `signoff/pending`, which CI
prints.

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command of this project's
machine), ngspice 45 with the OSDI models of the PDK, xschem, Magic, Netgen, KLayout (with
its Python module in `$PYTHON_EXE` for the layout picture), Icarus Verilog, OpenROAD and
Yosys with the OpenROAD flow scripts in `$FLOW_HOME`, tclsh with tcltest and tcllib (json, csv),
make and gnuplot.
The PDK is IHP SG13G2 under `$PDK_ROOT`. `signoff run` prints its verdict in its last line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list.

## Getting started

Two commands do all of the set-up on a fresh machine:

```
make ramp     # whole modulator at typical, then its bitstream density against a slow input ramp
make test     # builds the netlists and the controller, runs the Tcl and Icarus tests
```

`make ramp` leaves the plot in `build/plots/ramp_tt.png`. `.ci/run` is what CI runs: the
tests, the layout and `signoff run` on both configurations in `signoff/`.

| Target | Does |
|---|---|
| `make signoff` | Both configurations, as in CI |
| `make layout`, `make layout-png` | The integrator-1 cells in Magic, and their picture |
| `make symbols` | The xschem symbols of the leaf cells, from their schematics |
| `make flow` | The controller through the OpenROAD flow, with its slack, area and power |
| `make model-params-tt`, `make sndr-levels`, `make spectrum` | Model parameters at tt, SNDR against input level (doc/sndr_levels.md) and the -6 dBFS spectrum |
| `make step-plot` | The extracted integrator-1 step at tt (doc/int1_step_tt.png) |
| `make sweep` | The first-OTA settling sweep (doc/ota1_sweep.md) |
| `make crossings`, `make calibration-codes` | The corner crossings (doc/crossings.md), and the chosen trim codes and every trial of the search, from the last sign-off or the spec folder in CAL_RUN (doc/calibration_codes.md) |
| `make model-params-ss`, `make search-yield` | Model parameters at ss_cold, and the offset search on the model over 1000 draws (doc/search_yield.md) |
| `make results-table` | The rows and verdicts of the last sign-off of both configurations as a table (build/results_table.md) |

## Simulation time

Every whole-IP deck runs at reltol 1e-3 with trtol=1 and a 1 ns step limit, which keep the
Newton updates of the kit's PSP model small at fast internal edges (see Design failures).
The CI run of e832e46 on a clean clone took 77 minutes of wall time and 497 CPU minutes on 8
cores (user time of the whole `.ci/run`, so a machine with 2 cores needs about four times the
wall time): the tests and the layout, then the integrator-1 configuration (about 8 minutes)
and the whole IP (59 minutes of runs and 10 of planted faults). The reset_state trials were
then shortened from 16 to 8 cycles to bring CI under 75 minutes. The table gives the time of
the long runs, one thread a run, with every core busy. The CI time is above the aim of 30
minutes, because the whole-IP benches on transistors alone take about 340 CPU minutes.

| Bench | Cycles | Runs | Time per run |
|---|---|---|---|
| ramp | 241 | tt | 32 min |
| dc_steps, with LOAD | 199 | 3 corners | 26 min |
| model_agreement (whole IP, then block simulations and the model) | 130 | tt | 21 min |
| calibration | 137 | 10 samples at ss_cold | 17 min |
| int1_step, extracted | 3 x 13 | 5 runs | up to 7 min |
| reset_state (the core in CAL, power-up and two trials) | 27 | 3 corners and 10 samples at ss_cold | about 3 min |
| sndr_model (block simulations, then 65,536 cycles of the model) | | 3 corners | 2 to 3 min |
| controller_flow | | once | about 1.5 min on 2 cores |
| trim_range, power, loop and leaf-cell benches | | 3 corners | a few minutes or less |

The time limits in the configurations are about three times these, because an earlier CI
run was 1.6 to 1.8 times slower than the same run here.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells and their symbols: ota1, ota2, comparator, clockgen, trimdac, bootswitch, resetswitch |
| spice/ | integrator1 (exactly as drawn), stage1 (its gating and slow-edge drivers), integrator2, hebdel_core (with hebdel_bias), hebdel top level, cal_cosim |
| layout/ | Magic Tcl for ota1, bootswitch, resetswitch and integrator1 |
| rtl/ | cal_ctrl and its co-simulation wrapper |
| model/ | Real-number model of the loop: modulator, int_step and the model testbench |
| flow/ | ORFS configuration, constraints and run script of the controller |
| benches/ | ngspice decks and deck bodies, one for each row, block checks, model parameters, the crossing corners |
| scripts/ | Measurements (density, loop gain, offset, power, linearity, calibration, SNDR, model parameters), model runner, sweeps, plots, crossing and calibration tables |
| signoff/ | Configurations of the whole IP and of the drawn integrator, copies of the locked limits, open items |
| tests/ | Tcl and Icarus tests, test cases, planted faults |
| doc/ | Datasheet, design review, design failures, sweep and level records, crossings, calibration codes, plots |
