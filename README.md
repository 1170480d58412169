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

Figures from one run of `make test` (`signoff run signoff/katydid_buck.toml`)
on a clean clone on 2026-12-23, all from the schematic (no block is drawn yet),
at the locked corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs
passives) and fast_hot (ff, 3.6 V, 125 C, bcs passives). That run ended in
SIGNOFF FAIL for two reasons. The planted fault fsel_disconnected no longer
applied to the ramp cell, whose lines had gained their size comments since the
patch was written; the patch was rebased, and a pytest test now applies every
fault patch to a copy of the cells. And signoff/pending still listed
startup_settle, startup_peak, clock_late_peak and vin_ramp_peak, whose runs all
finished and met; those rows were removed. The rows marked pending below are
exactly those that failed in that run. The two fault runs were then repeated
with `signoff run --only faults` on the rebased patch: ov_equal_pair fails
ov_trip_corners (1.2014 to 1.2018 V) and fsel_disconnected fails ramp_fsel
(0.479 to 0.486). The clean baseline that this command also starts, a whole
spec run on 4 cores, was stopped, and the whole sign-off was not repeated, so
the verdict SIGNOFF OPEN for the commit as it stands is predicted from that
run's report, not yet seen.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| regulation_typical, regulation (error, 4 runs a corner) | 3 % max | 0.07 to 0.29 % | 0.82 to 1.51 % | 1.31 to 1.57 % | met |
| regulation_mismatch (ea_offset, 30 samples at tt) | 3 % max | 0.004 to 0.19 % | | | met |
| load_step_undershoot (1 and 2 MHz) | 40 mV max | 20.9, 22.7 mV | 33.0, 33.2 mV | 14.0, 13.2 mV | met |
| load_step_recovery | 0.30 max | undecided | undecided | undecided | pending |
| uv_comp push after the load step (uv_push_us) | | 14.4, 14.8 us | 2.9, 4.7 us | 25.3, 28.2 us | printed |
| line_step (5 and 50 mA) | 40 mV max | 7.96 mV, stopped | 8.84, 24.62 mV | 9.06, 7.34 mV | pending |
| no_load peak (1 and 2 MHz) | 1.30 V max | stopped, 1.259 V | 1.249, 1.249 V | 1.254, 1.244 V | pending |
| startup_settle | 150 us max | 96.8 us | 115.7 us | 56.3 us | met |
| startup_peak | 1.30 V max | 1.237 V | 1.244 V | 1.220 V | met |
| controller_current (1 and 2 MHz) | 1.2 mA max | 0.353, 0.373 mA | | | met |
| efficiency (stretch, 30 mA, 1 MHz) | 75 % min | 75.4 % | | | met |
| ov_trip_corners | 1.24 to 1.28 V | 1.2591 V | 1.2500 V | 1.2742 V | met |
| ov_trip (30 samples at tt) | 1.24 to 1.28 V | 1.2581 to 1.2601 V | | | met |
| ea_phase_margin | 60 deg min | 89.3 deg | 88.8 deg | 77.1 deg | met |
| bias_startup | 10 us max | 0.027 us | 0.029 us | 0.030 us | met |
| ramp_fsel | 0.95 to 1.05 | 0.989 | 0.983 | 0.993 | met |
| line_rejection, loop_crossover, loop_phase_margin, model_agreement | | | | | model not built |
| vin_ramp_peak (own) | 1.30 V max | 1.260 V | 1.251 V | 1.250 V | met |
| clock_late_peak (own) | 1.30 V max | 1.262 V | 1.249 V | 1.279 V | met |
| reenable_peak (own) | 1.30 V max | 1.200 V | 1.204 V | 1.200 V | met |
| uv_trip_offset (own) | 15 to 20 mV | 17.9 mV | 17.6 mV | 18.2 mV | met |
| switch_resistance (own) | 1 ohm max | 0.48 ohm | 0.61 ohm | 0.43 ohm | met |
| softstart_ramp (own) | 57 to 85 us | 69.4 us | 82.3 us | 58.1 us | met |
| softstart_clamp (own) | 280 to 500 mV | 376 mV | 1089 mV | 415 mV | pending |

"undecided" means that the output had not returned to its level before the step
by the end of the run, 50 us after the step. It sits 10 to 20 mV low while uv_comp
switches on and off at its trip, and the integrator has not caught up, so no
recovery overshoot can be measured yet, and the measurement prints no
recovery_ratio (an earlier version printed 0 there and so passed the row).
"stopped" means that ngspice ended the run with 'timestep too small' before
the figure existed (design notes, converter simulation). Such a row is listed in
signoff/pending with the runs that stopped. On this machine the same deck stops
at the same time point in every run, but hand runs show that a change as small as
ngspice's first time step moves a stop to another run or removes it (design
notes, converter simulation). A machine with another processor may therefore
stop other runs, and a pending row under which nothing fails there makes the
sign-off fail.

Other figures of the same run:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| EA gain, GBW | 98.9 dB, 15.4 MHz | 104.9 dB, 27.0 MHz | 77.8 dB, 11.1 MHz |
| Vp at 1 MHz, valley | 1.05 V, 0.47 V | 0.74 V, 0.39 V | 1.49 V, 0.55 V |
| ramp reset pulse | 25.5 ns | 31.1 ns | 20.6 ns |
| UVLO rising, falling | 2.706 V, 2.556 V | 2.706 V, 2.554 V | 2.706 V, 2.560 V |
| enable after EN (bias-good and delay) | 2.15 us | 2.60 us | 1.79 us |
| largest switch VDS over all converter runs | 4.22 V | 4.06 V | 4.42 V |

The switch sees up to 4.42 V across drain and source (clock_late at fast_hot)
and 4.35 V in start-up, above the 3.3 V that the kit states for sg13_hv devices.
No cascode is used yet. Vp at fast_hot is 42% above its 1.0 V target, and the
reset pulse at slow_cold is 1 ns over its 30 ns budget. Both come from R·C spread
and leave ramp_fsel met.

## Run time

The whole CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 127
minutes, of which the sign-off took 126; for its last 40 minutes a second CI run
shared the machine, which slowed the last vin_ramp run. The 30 minute aim is not
met. signoff runs the locked rows before the project's own, so the three 1 ms
vin_ramp runs start last and add about an hour at the end.

Each converter run's CPU time from the same run (minutes, fewest to most, read
from `ps` every 20 s):

| bench | integration | runs | CPU minutes a run |
|---|---|---|---|
| regulation (60 us) | trapezoidal, 1 ns | 12 | 5.0 to 11.0 |
| load_step (70 us) | trapezoidal, 1 ns | 6 | 5.8 to 13.4 |
| line_step (60 us) | gear, 5 ns | 6 | 4.8 to 26.5 |
| no_load (140 us) | gear, 5 ns | 6 | 9.0 to 42.2 |
| startup (170 us) | gear, 5 ns | 3 | 20.8 to 37.5 |
| iq (40 us), efficiency (60 us) | trapezoidal, 1 ns | 3 | 4.4 to 5.2 |
| vin_ramp (1.05 ms) | gear, 5 ns | 3 | 43.5 to 63.7 |
| clock_late (300 us) | gear, 5 ns | 3 | 11.1 to 19.7 |
| reenable (100 us) | trapezoidal, 1 ns | 3 | 6.7 to 10.8 |

The design review's budget of 3 CPU minutes a converter transient is not met.
The step limit that the converter needs to finish sets the cost (design notes).

## Running it

Two commands set up a fresh machine and run everything:

    make signoff    # sign-off of the converter
    make test       # pytest, the pending list, then `signoff run` on every configuration

`make sim BENCH=load_step CORNER=tt` runs one bench at one corner while designing,
and `make crossings` runs the block benches at the crossings of the
specification's ranges (outside CI).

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
| benches/ | ngspice decks, the board model (board.inc) and the preset settled state |
| katydid/ | waveform measurements run as the benches' post scripts |
| tests/ | pytest tests of the measurements, test inputs and the planted faults |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design notes and the design review table |
