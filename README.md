# katydid-buck

katydid-buck is a voltage-mode step-down converter IP on IHP SG13G2. An integrated
PMOS switch chops a 3.0 to 3.6 V rail into an off-chip 4.7 uH coil, Schottky diode
and 10 uF capacitor, and the loop holds the capacitor at the 1.2 V reference for
core loads up to 50 mA. Every device is an sg13_hv transistor, an rppd or rhigh
resistor or a cap_cmim capacitor, and every block runs from VIN. The overvoltage
comparator trips above the reference through unequal input-pair widths, with no
second reference, and bounds both no-load operation and start-up.

```
 vref ───────────┬─────────────────────────┬──────────────┬─────────────┐
                 │                         │              │             │
 fb ──► [softstart]──ss──┐               [ov_comp]      [uv_comp]       │
                 │      ┌┴────┐  comp  ┌──────┐  vc        │             │
 fb ──[type3]────┼──────┤ ea  ├────────┤ Riso ├───┬──── pull-down / push-up
                 │      └─────┘        └──────┘   │
                 │                                ▼
 clk, fsel ──► [ramp] ───────ramp──────────► [pwm_comp] ──► [driver] ──gp──► [power_switch] ──► lx
 en, avin ───► [bias] ──► enable, bias currents, VREF/R current            (pvin)
```

## Results

Figures from one run of `.ci/run` (`make test`, then `signoff run
signoff/katydid_buck.toml`) on a clean clone of commit 59be465 with an empty
HOME on 2026-12-23, all from the schematic (no block is drawn yet), at the
locked corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and
fast_hot (ff, 3.6 V, 125 C, bcs passives). That run ended in SIGNOFF OPEN, so
every item that failed is in signoff/pending, and every converter run finished
under the one set of simulator settings (below). A second run of `.ci/run` on a
clean clone of commit 19222ea (2026-12-23, same circuits and decks) printed the
same figures to every digit, ended in SIGNOFF OPEN with exit 0, and took 74
minutes; its CPU total was not sampled.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| regulation_typical, regulation (error, 4 runs a corner) | 3 % max | 0.017 to 0.120 % | 0.061 to 0.157 % | 0.056 to 0.355 % | met |
| regulation_mismatch (ea_offset, 30 samples at tt) | 3 % max | 0.004 to 0.191 % | | | met |
| load_step_undershoot (1 and 2 MHz) | 40 mV max | 23.0, 21.4 mV | 22.0, 20.8 mV | 21.4, 18.3 mV | met |
| load_step_recovery | 0.30 max | undecided | undecided | undecided | pending |
| uv_comp push after the load step (uv_push_us) | | 7.1, 7.8 us | 5.1, 5.7 us | 5.7, 7.8 us | printed |
| line_step (5 and 50 mA) | 40 mV max | 6.9, 12.7 mV | 8.9, 12.6 mV | 5.8, 13.5 mV | met |
| no_load peak (1 and 2 MHz) | 1.30 V max | 1.260, 1.258 V | 1.249, 1.249 V | 1.253, 1.243 V | met |
| startup_settle | 150 us max | 100.7 us | 115.8 us | 56.3 us | met |
| startup_peak | 1.30 V max | 1.239 V | 1.244 V | 1.219 V | met |
| controller_current (1 and 2 MHz) | 1.2 mA max | 0.354, 0.374 mA | | | met |
| efficiency (stretch, 30 mA, 1 MHz) | 75 % min | 75.4 % | | | met |
| ov_trip_corners | 1.24 to 1.28 V | 1.2591 V | 1.2500 V | 1.2743 V | met |
| ov_trip (30 samples at tt) | 1.24 to 1.28 V | 1.2582 to 1.2602 V | | | met |
| ea_phase_margin | 60 deg min | 89.0 deg | 88.4 deg | 76.8 deg | met |
| bias_startup | 10 us max | 0.031 us | 0.033 us | 0.033 us | met |
| ramp_fsel | 0.95 to 1.05 | 0.989 | 0.983 | 0.993 | met |
| line_rejection, loop_crossover, loop_phase_margin, model_agreement | | | | | model not built |
| clock_late_peak (own) | 1.30 V max | 1.264 V | 1.250 V | 1.281 V | met |
| reenable_peak (own) | 1.30 V max | 1.200 V | 1.200 V | 1.200 V | met |
| uv_trip_offset (own) | 15 to 20 mV | 17.9 mV | 17.6 mV | 18.2 mV | met |
| switch_resistance (own) | 1 ohm max | 0.48 ohm | 0.61 ohm | 0.43 ohm | met |
| softstart_ramp (own) | 57 to 85 us | 69.4 us | 82.3 us | 58.1 us | met |
| softstart_clamp (own) | 280 to 500 mV | 393 mV | 400 mV | 387 mV | met |

"undecided" means that the output had not returned to its level before the step
by the end of the run, 20 us after the step. It sits 15 to 20 mV low while
uv_comp switches on and off at its trip, and the integrator has not caught up,
so no recovery overshoot exists yet to measure, and the measurement prints no
recovery_ratio.

The regulation figures are much smaller than those of the earlier runs (0.82 to
1.57% at slow_cold and fast_hot), because those runs read the settling from a
preset made for the typical ramp (design notes, preset state). Every steady
window now drifts by at most 0.73 mV.

Other figures of the same run:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| EA gain, GBW | 98.9 dB, 15.4 MHz | 104.9 dB, 26.8 MHz | 77.8 dB, 11.1 MHz |
| Vp at 1 MHz, valley | 1.05 V, 0.47 V | 0.74 V, 0.39 V | 1.49 V, 0.55 V |
| ramp reset pulse | 25.9 ns | 31.6 ns | 20.9 ns |
| UVLO rising, falling | 2.707 V, 2.556 V | 2.707 V, 2.553 V | 2.706 V, 2.560 V |
| enable after EN (bias-good and delay) | 2.16 us | 2.61 us | 1.79 us |
| shortest switch pulse at 2 MHz, 5 mA | 68.5 ns | 77.9 ns | 60.7 ns |
| largest switch VDS over all converter runs | 4.24 V | 4.06 V | 4.40 V |

The switch sees up to 4.40 V across drain and source (clock_late at fast_hot),
above the 3.3 V that the kit states for sg13_hv devices. No cascode is used yet. Vp at fast_hot is 49%
above its 1.0 V target, and the reset pulse at slow_cold is 1.6 ns over its 30 ns
budget. Both come from R·C spread and leave ramp_fsel met.

### Start-up from a VIN ramp (outside CI)

`make startup-cases` runs the VIN ramp, which is too long for the CI budget:
VIN from 0 to the supply in 300 us with EN tied to it and no load, for 400 us.
Its run on 2026-12-23 (commit 59be465, schematic) gave 1.260, 1.249 and
1.242 V at tt, slow_cold and fast_hot for vin_ramp_peak (1.30 V at most), and
ended in SIGNOFF PASS of benches/startup_cases.toml. The output stays at 0 V
until UVLO releases, follows soft-start, and peaks 320 to 358 us into the run.
The runs took 13 to 22 CPU minutes.

## Simulation

Every converter deck includes benches/simulator.inc, which sets backward Euler
integration (`method=gear maxord=1`), and takes the first step of tran from the
configuration's `first_step` (20 ns). Trapezoidal and second-order gear
integration stopped converter runs with 'timestep too small', and the stops moved
with any small change (design notes, converter simulation; the simulator's notes
in the tool notes). Block benches keep their own settings.

The decks that start regulating measure their own corner's ramp in a 2.25 us
first run and restart from a vc set on that ramp. A window that must be steady
fails when fb moves by more than 1 mV across it. `make robustness` reruns every
converter deck at every corner with a first step of 15 ns and writes both
figures of every row side by side in doc/robustness.md. Its run on 2026-12-23
(commit 19222ea, schematic, the VIN ramp cases included) finished all 45
converter runs, and all 52 pairs of figures agree within 1 mV, 1 us or 3%; the
largest moves are efficiency (75.40 and 75.91 %) and clock_late_peak at
fast_hot (0.27 mV); every other figure moved by at most 0.14 mV or 0.04 us.

## Run time

The CI run above took 69 minutes on 8 cores, 4116 s of them in the sign-off, and
about 520 CPU minutes in all (read from `ps` every 10 s); the second run, on
commit 19222ea, took 74 minutes. The 30
minute aim is not met (ci_time in signoff/pending). signoff starts the runs in
the order of the rows, so the start-up runs at slow_cold begin after about 30
others.

| bench | simulated a run | runs | CPU minutes a run |
|---|---|---|---|
| regulation | 2.25 + 40 us | 12 | 4.9 to 17.5 |
| load_step | 2.25 + 50 us | 6 | 6.9 to 19.1 |
| line_step | 2.25 + 80 us | 6 | 14.5 to 28.6 |
| no_load | 125 us | 6 | 9.1 to 30.6 |
| startup | 140 us | 3 | 13.3 to 22.7 |
| iq | 2.25 + 40 us | 2 | 5.0, 8.8 |
| efficiency | 2.25 + 40 us | 1 | 4.6 |
| clock_late (own row) | 160 us | 3 | 4.5 to 8.4 |
| reenable (own row) | 2.25 + 130 us | 3 | 4.7 to 7.4 |
| block benches (60 of them mismatch samples) and fault runs | | 81 and 6 | under 1 each |

That is 42 converter runs and 3,490 simulated microseconds. The costliest runs
are those at 2 MHz and slow_cold, where backward Euler takes 0.2 to 0.4 CPU
minutes a simulated microsecond. Each bench's `minutes` in the configuration was
set after this run to twice its costliest run here.

"+ 2.25" is the first run that measures the ramp.

## Running it

Two commands set up a fresh machine and run everything:

    make signoff    # sign-off of the converter
    make test       # pytest, the pending list, then `signoff run` on every configuration

`make sim BENCH=load_step CORNER=tt` runs one bench at one corner while designing.
`python3 -m katydid.loop` prints the loop calculation of the design notes
(crossover, phase margin and load-step recovery time at every corner and
operating point) for cells/type3.spice, or for another netlist of the network
given as its argument; it exits with 1 while a loop row is missed, which it is
for the landed network. Outside CI, `make crossings` runs the block benches and
one converter regulation and load-step run at the crossings of the
specification's ranges, `make startup-cases` runs the VIN ramp, and `make
robustness` reruns every converter deck with another first step (pass
`BASE=build/signoff/katydid_buck/spec/values.csv` to reuse the last sign-off run
of the same commit).

The sign-off tool `signoff` is needed and is not part of this repository. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending.

The Python packages are numpy, scipy, control, pytest and matplotlib
(requirements.txt). ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT are
expected on the machine.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and the top level katydid_buck.spice |
| benches/ | ngspice decks, the board model (board.inc), the converter's simulator settings, the preset settled state and the configurations run outside CI |
| katydid/ | waveform measurements run as the benches' post scripts, and the robustness comparison |
| tests/ | pytest tests of the measurements, test inputs and the planted faults |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design notes, the design review table and the robustness run |
