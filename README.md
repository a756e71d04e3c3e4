# Hebdel

Hebdel is a second-order, fully differential switched-capacitor delta-sigma modulator for the
analog front end of a low-power microcontroller, in IHP SG13G2 with sg13_lv MOS devices and
cap_cmim capacitors only. It samples at 2.56 MHz with an oversampling ratio of 128 (10 kHz
band), runs from 1.08 to 1.32 V and -40 to 85 C, and trims its own input offset at power-up
with a 5-bit current DAC searched by an on-chip controller. Full scale is 0.8 V differential
peak, set by the host's VREFP - VREFN.

This is the first cut of the whole IP. Every analog block is a transistor-level schematic,
the calibration controller is synthesisable SystemVerilog that runs inside the transistor
simulations by co-simulation, and every transistor row of the specification has a bench.
Nothing is drawn yet.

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
Its reference switches close on a slowed gate edge so the summing node stays above VSS when
a full-scale step opens phase 2.

## Results

All figures come from the schematics (xschem leaf cells and the SPICE levels above them) in
ngspice, with junction areas and estimated wire loads. No layout is extracted yet and no
figure comes from a model. Each figure names the bench and corner that made it, in the runs
listed under it. `signoff/pending` lists every row that is not met or not built.

All figures below come from one run, the `signoff run signoff/hebdel.toml` that `.ci/run`
made on a clean clone of commit ead0c07. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives), and "worst" is the worst
of the corners or samples listed.

| Row | Limit | Worst | At | Bench | Status |
|---|---|---|---|---|---|
| Ramp tracking, density against a slow ramp | at most 2% | 0.54% | tt | ramp | met |
| DC density error at +0.5 and -0.5 FS, after the co-simulated search | at most 2% | 0.39% | every corner | dc_steps | met |
| Residual offset after calibration, 10 mismatch samples | at most 2 mV | 1.40 mV | ss_cold | calibration | met |
| Offset before trim, 10 mismatch samples | reported | 0.09 to 0.91 mV | ss_cold | calibration | reported |
| Trim range, smaller direction | at least 20 mV | 21.6 mV (26.4 tt, 30.3 ff_hot) | ss_cold | trim_range | met |
| Power of the whole modulator | at most 0.70 mW | 0.174 mW | tt | power | met |
| Integrator-1 settling error, full-scale step from the state extreme | at most 0.1% | 0.00098% | ss_cold | int1_step | met |
| First OTA DC gain | at least 60 dB | 68.5 dB | ss_cold | ota1_loop | met |
| First OTA phase margin, phase 2 (phase 1) | at least 55 deg | 66.6 deg (62.6) | ff_hot | ota1_loop | met |
| First OTA CMFB margin, phase 2 (phase 1) | at least 45 deg | 71.3 deg (67.6) | ff_hot | ota1_cm_loop | met |
| Second OTA phase margin, phase 2 (phase 1) | at least 55 deg | 74.1 deg (67.3) | ff_hot | ota2_loop | met |
| Second OTA CMFB margin, phase 2 (phase 1) | at least 45 deg | 60.6 deg (54.9) | ff_hot | ota2_cm_loop | met |
| Controller bench, failed checks, cycles to CAL_DONE, unknown outputs | 0, 96, 0 | 0, 94, 0 | logic | controller_sim | met |
| Summing node of integrator 1, lowest (project row) | at least 0 V | 0.018 V | ss_cold | int1_step | met |
| Full-scale against eighth-scale step (project row) | at most 0.1% | 0.37% | ff_hot | int1_step | missed |
| SNDR at -6 dBFS, on the model | at least 72 dB | | | sndr_model | not built |
| Model against transistors | at most 10 mV | | | model_agreement | not built |
| Controller flow: route violations, slow and fast slack | 0, 0 ns, 0 ns | | | controller_flow | not built |

The phase-1 margins are printed beside each loop row and are held at 45 degrees by design.
The controller bench runs the controller around a behavioural pair of integrators and the
comparator sign, so it does not yet run around the modulator model. The co-simulated
controller draws no power in ngspice, so the power figure leaves it out.

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command of this project's
machine), ngspice 45 with the OSDI models of the PDK, xschem, Icarus Verilog, tclsh with
tcltest, make and gnuplot. The PDK is IHP SG13G2 under `$PDK_ROOT`. `signoff run` prints
its verdict in its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list.

## Getting started

Two commands do all of the set-up on a fresh machine:

```
make ramp     # whole modulator at typical, then its bitstream density against a slow input ramp
make test     # builds the netlists and the controller, runs the Tcl and Icarus tests
```

`make ramp` leaves the plot in `build/plots/ramp_tt.png`. `make signoff` runs the whole
sign-off, which took 36 minutes on 8 cores in the run above, and `.ci/run` is what CI runs.
`make sweep` reruns the first-OTA settling sweep that writes `doc/ota1_sweep.md`.

![Density against input, ramp at tt](doc/ramp_tt.png)

The plot comes from the ramp bench at tt on the schematic in the sign-off run above (`make ramp`
makes the same run and plot), with the density
at each cycle set against the input 33 cycles earlier (31 for the filter, 2 for the loop).

## Simulation time

Twenty cycles of the whole IP at ss_cold (`make speed`) take 97 s of CPU with the
configuration's reltol of 1e-3 and 181 s with 1e-4, so about 4.8 s a cycle, which set the
bench lengths and time limits. The table gives the CPU time of each run in the sign-off run
above, one thread a run.

| Bench | Cycles | Runs | CPU per run |
|---|---|---|---|
| dc_steps | 315 | 3 corners | 26 to 27 min |
| ramp | 270 | tt | 23 min |
| calibration | 150 | 10 samples at ss_cold | 12 min |
| power | 48 | tt | 4 min |
| trim_range | 2 x 24 | 3 corners | 3 min |
| int1_step | 2 x 13 | 3 corners | 1.3 min |
| ota1_loop, ota1_cm_loop, ota2_loop, ota2_cm_loop | .ac | 3 corners each | seconds |
| controller_sim | Icarus | once | seconds |
| Planted fault (ota1_loop again at 3 corners) | .ac | 3 | seconds |

The whole sign-off used 236 CPU minutes and 36 minutes of wall time on 8 cores, over the
30-minute aim, mostly in the ten calibration samples and the three dc_steps corners.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ota1, ota2, comparator, clockgen, trimdac, bootswitch |
| spice/ | integrator1, integrator2, hebdel_core (with hebdel_bias), hebdel top level, cal_cosim |
| rtl/ | cal_ctrl and its co-simulation wrapper |
| model/ | Real-number integrator step of the two-phase settling model |
| benches/ | ngspice decks, one for each row, and block checks |
| scripts/ | Density measurement, settling sweep, ramp plot |
| signoff/ | Configuration, the copy of the locked limits, open items |
| tests/ | Tcl and Icarus tests, test cases, planted faults |
| doc/ | Design review, design failures, sweep record, plots |
