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

The pins, hierarchy, controller states, results, area and plots are in the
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
The CI run of c3beb51 on a clean clone took 65 minutes of wall time on 8 cores: the tests
and the layout, then the integrator-1 configuration (about 10 minutes) and the whole IP (55
minutes of runs and 2 of planted faults). The table gives the time of the long runs in that
run, one thread a run, with every core busy. The CI time is above the aim of 30 minutes,
because the whole-IP benches on transistors alone take about 340 CPU minutes.

| Bench | Cycles | Runs | Time per run |
|---|---|---|---|
| ramp | 241 | tt | 32 min |
| dc_steps, with LOAD | 199 | 3 corners | 26 min |
| model_agreement (whole IP, then block simulations and the model) | 130 | tt | 21 min |
| calibration | 137 | 10 samples at ss_cold | 17 min |
| int1_step, extracted | 3 x 13 | 5 runs | up to 7 min |
| sndr_model (block simulations, then 65,536 cycles of the model) | | 3 corners | about 1 min |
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
