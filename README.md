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
inside the transistor simulations by co-simulation, and every transistor row of the
specification has a bench.

## Block diagram

```
            VREFP VREFN VCM            IBIAS (5 uA)
               |    |    |                 |
  INP --[boot]-+-Cs1-+--+---------+   +---------+     +---------+
  INN --[boot]-+-Cs1-+  | ota1    |   | bias,   |     | trimdac |
               |  Ci1   | Miller, +---+ VCMX    +-----+ 5-bit + |
               |  3 pF  | SC CMFB |   | divider |     | HALF    |
               |        +----+----+   +---------+     +----+----+
               |   integrator 1  \________________________/ (first-stage nodes)
               |             |
               |        [boot] Cs2, Cd2, Ci2
               |             |
               |        ota2 (integrator 2) ---> comparator (StrongARM + SR latch) ---> DOUT
               |                                      |
  CLK ---> clockgen (P1, P2, P1D, P2D)                +--> DAC gating of both integrators
  RST_N, LOAD, TRIM_IN, MEAS ---> cal_ctrl (SystemVerilog) ---> CAL, HALF, INT_RST, TRIM ---> CAL_DONE
```

Both integrators sample on phase 1 and integrate on phase 2 (CIFB loop, a1 = b1 = 0.25,
c2 = 0.5, d2 = 0.25, so NTF = (1 - z^-1)^2 and STF = z^-2). Integrator 1 uses bottom-plate
sampling with bootstrapped input switches and one capacitor for input and feedback DAC.
Its reference switches close on a gate edge set by a 200 fF capacitor and a 1.5 uA current
mirrored from the bias, so the summing node stays above VSS when a full-scale step opens
phase 2 and a few fF of wiring barely move the edge.

## Results

Figures come from the sign-off runs that `.ci/run` made on a clean clone of commit dba273c
(both configurations, 56 minutes on 8 cores). dc_steps and ramp were changed after that
run (dc_steps starts with LOAD on 85-cycle segments, the ramp holds its start for 45
cycles), and their reruns on the final benches with `signoff sim` are given where they
finished. Integrator 1 (ota1, its bootstrapped switches, capacitor arrays
and switches) is the extracted layout in every row below. Every other block is its
schematic, so a whole-IP figure is marked "extracted integrator 1". Corners are tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs
passives), and "worst" is the worst of the corners or samples listed.

| Row | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| Ramp tracking, density against a slow ramp (rerun on the final bench) | at most 2% | 0.632% | tt | ramp | extracted integrator 1 | met |
| DC density error at +0.5 and -0.5 FS, stored code (rerun on the final bench) | at most 2% | 0.78% (0.59 tt and ss_cold) | ff_hot | dc_steps | extracted integrator 1 | met |
| Residual offset after calibration, 10 mismatch samples | at most 2 mV | 2.44 mV | ss_cold sample 10 | calibration | extracted integrator 1 | missed |
| Offset before trim, 10 mismatch samples | reported | -0.91 to -2.69 mV | ss_cold | calibration | extracted integrator 1 | reported |
| Trim range, smaller direction | at least 20 mV | 20.70 mV (25.8 tt, 29.8 ff_hot) | ss_cold | trim_range | extracted integrator 1 | met |
| Power of the whole modulator | at most 0.70 mW | 0.185 mW | tt | power | extracted integrator 1 | met |
| Integrator-1 settling error, full-scale step from the state extreme | at most 0.1% | 0.0018% | ff_hot | int1_step | extracted | met |
| First OTA DC gain | at least 60 dB | 65.5 dB | ff_hot | ota1_loop | extracted | met |
| First OTA phase margin, phase 2 (phase 1) | at least 55 deg | 64.9 deg (61.3) | ff_hot | ota1_loop | extracted | met |
| First OTA CMFB margin, phase 2 (phase 1) | at least 45 deg | 70.7 deg (69.6) | ff_hot | ota1_cm_loop | extracted | met |
| Second OTA phase margin, phase 2 (phase 1) | at least 55 deg | 74.5 deg (67.8) | ff_hot | ota2_loop | schematic | met |
| Second OTA CMFB margin, phase 2 (phase 1) | at least 45 deg | 60.6 deg (55.0) | ff_hot | ota2_cm_loop | schematic | met |
| Controller bench, failed checks, cycles to CAL_DONE, unknown outputs | 0, 96, 0 | 0, 94, 0 | logic | controller_sim | RTL | met |
| SNDR at -6 dBFS, on the model | at least 72 dB | | | sndr_model | model | not built |
| Model against transistors | at most 10 mV | | | model_agreement | model | not built |
| Controller flow: route violations, slow and fast slack | 0, 0 ns, 0 ns | | | controller_flow | flow | not built |

The project rows hold what the corner work added. All are on the extracted integrator 1
with the other blocks as schematics, except the leaf-cell checks, which run the cell alone.

| Project row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Summing node of integrator 1, lowest | at least 0 V | 0.042 V | ss_cold | met |
| Full-scale against eighth-scale step, zero step subtracted | -0.1 to 0.1% | 0.094% | ss_cold | met |
| Settling error at ss, 1.08 V, 85 C (with 20 fF more per driven gate) | at most 0.1% | 0.0028% (0.0028%) | ss, 85 C | met |
| Summing-node common mode at the end of reset | at most 5 mV | 0.41 mV | ss_cold | met |
| Output common mode at the end of reset | at most 50 mV | 150 mV | ff_hot | missed |
| ota1 gain at +0.55 and -0.55 V differential | at least 60 dB | 65.0 dB | ff_hot | met |
| Phase-1 margins, ota1, ota1 CMFB, ota2, ota2 CMFB | at least 45 deg | 61.3, 69.6, 67.8, 55.0 deg | ff_hot | met |
| Comparator decisions right, decision time at 1 mV | 1, at most 50 ns | 1, 15.3 ns | ff_hot | met |
| Non-overlap gaps, delayed-phase lags | 2 to 8 ns, 1 to 4 ns | 3.00 to 4.46 ns, 1.83 to 2.62 ns | every corner | met |
| Delayed-phase gap, phase-1d width | at least 0.5 ns, 180 ns | 1.17 ns, 192.9 ns | ff_hot, ss_cold | met |
| Bootstrapped gate over IN or OUT | at most 1.32 V | 1.13 V | ff_hot | met |
| Trim DAC step error, half step | at most 0.5 LSB, 0.9 to 1.1 Iu | 0.018 LSB, 1.002 Iu | ss_cold | met |

The drawn cells, from the integrator-1 configuration (`signoff run signoff/integrator1.toml`,
SIGNOFF PASS on the final commit's configuration): zero DRC errors and an LVS match for
each, and the planted layout fault caught by LVS.

| Cell | Area (extracted) | Wiring capacitance (extracted) |
|---|---|---|
| ota1 | 13,534 um2 | 868 fF |
| bootswitch | 1,633 um2 | 78 fF |
| integrator1 (with ota1 and both switches) | 62,485 um2 | 1,980 fF |

![Integrator 1 layout](doc/integrator1_layout.png)

The crossings of the specified ranges (ss and ff at 1.08 V and 85 C, ff at 1.32 V and
-40 C, each process with the other side's passives) are in the generated crossings table
(`make crossings`), and the chosen against nearest trim code of every calibration sample
in the generated calibration codes table (`make calibration-codes`). The co-simulated
controller draws no power in ngspice, so the power figure leaves it out.

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command of this project's
machine), ngspice 45 with the OSDI models of the PDK, xschem, Magic, Netgen, KLayout (with
its Python module in `$PYTHON_EXE` for the layout picture), Icarus Verilog, tclsh with
tcltest, make and gnuplot. The PDK is IHP SG13G2 under `$PDK_ROOT`. `signoff run` prints
its verdict in its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list.

## Getting started

Two commands do all of the set-up on a fresh machine:

```
make ramp     # whole modulator at typical, then its bitstream density against a slow input ramp
make test     # builds the netlists and the controller, runs the Tcl and Icarus tests
```

`make ramp` leaves the plot in `build/plots/ramp_tt.png`. `make signoff` runs both
configurations, and `.ci/run` is what CI runs. `make layout` draws the integrator-1 cells
in Magic and `make layout-png` redraws the picture.
`make sweep` reruns the first-OTA settling sweep that writes `doc/ota1_sweep.md`.

![Density against input, ramp at tt](doc/ramp_tt.png)

The plot comes from the rerun of the final ramp bench at tt with integrator 1 extracted
(`make ramp` makes the same run and plot), with the density at each cycle set against the
input 33 cycles earlier (31 for the filter, 2 for the loop).

## Simulation time

Every whole-IP deck runs at reltol 1e-3 with trtol=1 and a 1 ns step limit, which keep the
Newton updates of the kit's PSP model small at fast internal edges (see Design failures).
In the CI run above the two configurations took 56 minutes of wall time on 8 cores, the
integrator-1 configuration 7 minutes of it. The table gives the CPU time of the long runs
as read from the process table during that run, one thread a run, with all cores busy.

| Bench | Cycles | Runs | CPU per run |
|---|---|---|---|
| dc_steps, with the search | 243 | 3 corners | about 30 min |
| dc_steps, with LOAD (final) | 199 | 3 corners | about 27 min, with 10 runs on 8 cores |
| ramp (final, with the hold) | 241 | tt | over 33 min with 10 runs on 8 cores |
| calibration | 137 | 10 samples at ss_cold | 15 to 17 min |
| int1_step, extracted | 3 x 13 | 5 runs | 5 to 10 min |
| trim_range, power, loop and leaf-cell benches | | 3 corners | a few minutes or less |

The limits in the configurations are about three times these, because an earlier CI run
was 1.6 to 1.8 times slower than the same run here.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ota1, ota2, comparator, clockgen, trimdac, bootswitch |
| spice/ | integrator1 (exactly as drawn), stage1 (its gating and slow-edge drivers), integrator2, hebdel_core (with hebdel_bias), hebdel top level, cal_cosim |
| layout/ | Magic Tcl for ota1, bootswitch and integrator1 (`make layout`) |
| rtl/ | cal_ctrl and its co-simulation wrapper |
| model/ | Real-number integrator step of the two-phase settling model |
| benches/ | ngspice decks, one for each row, block checks, the crossing corners |
| scripts/ | Measurements (density, loop gain, offset, power, linearity, calibration), settling sweep, plots, crossing and calibration tables |
| signoff/ | Configurations of the whole IP and of the drawn integrator, copies of the locked limits, open items |
| tests/ | Tcl and Icarus tests, test cases, planted faults |
| doc/ | Design review, design failures, sweep record, crossings, calibration codes, plots |
