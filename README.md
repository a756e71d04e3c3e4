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

RESULTS_TABLE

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
sign-off, which takes about CI_MINUTES minutes on 8 cores, and `.ci/run` is what CI runs.
`make sweep` reruns the first-OTA settling sweep that writes `doc/ota1_sweep.md`.

![Density against input, ramp at tt](doc/ramp_tt.png)

RAMP_CAPTION

## Simulation time

CPU_TABLE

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
