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
signoff/katydid_buck.toml`) on a clean clone of commit de01cac with an empty
HOME on 2026-12-25, all from the schematic (no block is drawn yet), at the
locked corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and
fast_hot (ff, 3.6 V, 125 C, bcs passives). That run ended in SIGNOFF OPEN with
exit 0, so every item that failed is in signoff/pending, and every converter run
finished on its first try under the one set of simulator settings (below).
Every figure of the two tables below was compared, cell by cell, with that run's
values.csv and run logs, and is the same to the printed digits as in the earlier
run of 2026-12-24 on commit 2f93a34, which first gave them. 2f93a34 was not kept:
the machine was shut down before it landed, and its circuits, decks and scripts
were committed again as c1d4352 to de01cac. Whether those are the same file for
file was not checked, as 2f93a34 is gone; the figures agree.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| regulation_typical, regulation (error of the settled output, 4 runs a corner, each from the preset) | 3 % max | 0.024 to 0.119 % | 0.057 to 0.158 % | 0.056 to 0.355 % | met |
| regulation_mismatch (ea_offset, 30 samples at tt) | 3 % max | 0.004 to 0.191 % | | | met |
| load_step_undershoot (1 and 2 MHz) | 40 mV max | 23.0, 21.5 mV | 22.3, 20.8 mV | 21.4, 18.3 mV | met |
| load_step_recovery | 0.30 max | undecided | undecided | undecided | pending |
| uv_comp push after the load step (uv_push_us, 1 and 2 MHz) | | 5.6, 7.9 us | 4.8, 5.3 us | 7.2, 7.8 us | printed |
| line_step (5 and 50 mA) | 40 mV max | 7.1, 12.7 mV | 8.8, 12.5 mV | 5.9, 13.5 mV | met |
| no_load peak (1 and 2 MHz) | 1.30 V max | 1.260, 1.258 V | 1.251, 1.249 V | 1.253, 1.243 V | met |
| startup_settle | 150 us max | 64.7 us | 114.8 us | 56.3 us | met |
| startup_peak | 1.30 V max | 1.236 V | 1.242 V | 1.219 V | met |
| controller_current (1 and 2 MHz) | 1.2 mA max | 0.354, 0.374 mA | | | met |
| efficiency (stretch, 30 mA, 1 MHz) | 75 % min | 75.3 % | | | met |
| ov_trip_corners | 1.24 to 1.28 V | 1.2591 V | 1.2500 V | 1.2743 V | met |
| ov_trip (30 samples at tt) | 1.24 to 1.28 V | 1.2582 to 1.2602 V | | | met |
| ea_phase_margin | 60 deg min | 89.0 deg | 88.4 deg | 76.8 deg | met |
| bias_startup | 10 us max | 0.031 us | 0.033 us | 0.033 us | met |
| ramp_fsel | 0.95 to 1.05 | 0.989 | 0.983 | 0.993 | met |
| loop_crossover (loop calculation, below) | 100 kHz max | 71.3 kHz (2 MHz, 50 mA) | 101.4 kHz (2 MHz, 50 mA) | 49.5 kHz (2 MHz, 50 mA) | missed by the loop calculation on the landed cells; model not built |
| loop_phase_margin (loop calculation, below) | 45 deg min | 38.2 deg (2 MHz, 5 mA) | 45.4 deg (2 MHz, 5 mA) | 32.0 deg (2 MHz, 5 mA) | missed by the loop calculation on the landed cells; model not built |
| line_rejection, model_agreement | | | | | model not built |
| clock_late_peak (own) | 1.30 V max | 1.265 V | 1.251 V | 1.281 V | met |
| reenable_peak (own) | 1.30 V max | 1.200 V | 1.200 V | 1.200 V | met |
| uv_trip_offset (own) | 15 to 20 mV | 17.9 mV | 17.6 mV | 18.2 mV | met |
| uv_trip_mismatch (own, 30 samples at tt) | 15 to 20 mV | 16.6 to 19.5 mV | | | met |
| switch_resistance (own) | 1 ohm max | 0.48 ohm | 0.61 ohm | 0.43 ohm | met |
| softstart_ramp (own) | 57 to 85 us | 69.4 us | 82.3 us | 58.1 us | met |
| softstart_clamp (own) | 280 to 500 mV | 393 mV | 400 mV | 387 mV | met |

The regulation figures are those of a settled output. Every deck behind them
starts from the preset (Simulation, below), with the output already at 1.2 V, and
reads a steady window. After enable into a light load, and after a step up in
load, the output sits instead at uv_comp's trip, uv_trip_offset (17.6 to 18.2 mV,
about 1.5%) below 1.2 V, until the amplifier's integrator has caught up. The
load-step runs end there (below). The decks that start from enable run into 50 mA
(startup) or into no load (no_load, clock_late, reenable, the VIN ramp) and read the settling
time and the peak, so no bench of CI shows when the output comes back.

Two hand runs of the startup deck with 5 mA in place of 50 mA and 300 us in place
of 140 us show it at tt (`signoff sim`, schematic, 2026-12-26, outside CI, the
changed deck not kept; EN rises at 1 us; fb, lx and the switch's gate looked at,
the coil current and vc not saved). At 1 MHz the output peaked at 1.260 V 88 us
into the run, the switch then gave no pulse from 108 to 256 us while the load drew
the 10 uF down at 0.5 mV/us, and from 255 us to the end of the run the output sat
at 1.183 V, with the switch pulsing in bursts. At 2 MHz it peaked at 1.238 V at
96 us, the switch gave no pulse from 103 to 206 us, the output reached 1.183 V at
210 us and was back at 1.200 V about 266 us into the run. The runs took 18 and 47
minutes of one core each, and were not made at the other corners.

The two loop rows' figures are not from the CI run. They come from `python3 -m
katydid.loop` run at commit 91de5fe, whose cells are those of de01cac, on the
block figures of the schematic of 2026-12-24 with the ramp's measured height
(hand calculation; design notes, loop calculation). By that calculation the landed
cells miss loop_crossover at slow_cold and loop_phase_margin at tt and fast_hot.
The rows are judged by the loop model, which is not built, so both fail in the CI
run and stay listed. At later commits the command scales the ramp's height as a
VIN/R ramp gives it, for the ramp that is not in the cells yet, and prints other
figures (below).

"undecided" means that the recovery measurement refused to decide: the runs end
20 us after the step with the output 15 to 20 mV low, while uv_comp switches on
and off at its trip and the integrator has not caught up. The measurement
decides only once fb ends the run within 1 mV of its level before the step and
the run has passed the averaged model's time of the recovery peak (164 us after
the step, given to the post script as `--recovery-peak`), so these runs print no
recovery_ratio, and the row fails and stays listed. uv_comp's push is printed by
each load-step run (uv_push_us) and judged by no row.

uv_trip_mismatch spans 16.6 to 19.5 mV over its 30 samples (sigma 0.73 mV). The
amplifier's own offset over ea_offset's 30 samples is -2.29 to 1.43 mV (sigma
0.91 mV), read from the hand run of ea_offset with `--samples 30` (`signoff sim`,
schematic, 2026-12-24), since the CI run prints only the regulation error those
samples give. These are the offsets that the averaged model opposes.

start-up at tt settles in 64.7 us, against 100.7 us before KLU and the flux
offset went in: its peak lies within a few mV of the band's top at 1.236 V, and
moved from 1.239 V to 1.236 V with the solver (design notes, cost of a converter
run).

Other figures of the same run (the block figures are those of block benches,
which the converter's simulator settings do not touch):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| EA gain, GBW | 98.9 dB, 15.4 MHz | 104.9 dB, 26.8 MHz | 77.8 dB, 11.1 MHz |
| Vp at 1 MHz, valley | 1.05 V, 0.47 V | 0.74 V, 0.39 V | 1.49 V, 0.55 V |
| ramp reset pulse | 25.9 ns | 31.6 ns | 20.9 ns |
| UVLO rising, falling | 2.707 V, 2.556 V | 2.707 V, 2.553 V | 2.706 V, 2.560 V |
| enable after EN (bias-good and delay) | 2.16 us | 2.61 us | 1.79 us |
| shortest switch pulse at 2 MHz, 5 mA | 68.1 ns | 78.2 ns | 60.7 ns |
| largest switch VDS over all converter runs | 4.18 V | 4.06 V | 4.40 V |

The switch sees up to 4.40 V across drain and source (clock_late at fast_hot),
above the 3.3 V that the kit states for sg13_hv devices. No cascode is used yet. Vp at fast_hot is 49%
above its 1.0 V target, and the reset pulse at slow_cold is 1.6 ns over its 30 ns
budget. Both come from R·C spread and leave ramp_fsel met.

### Start-up from a VIN ramp (outside CI)

`make startup-cases` runs the VIN ramp, which is too long for the CI budget:
VIN from 0 to the supply in 300 us with EN tied to it and no load, for 400 us.
Its runs on 2026-12-24 (commit 2f93a34) and on 2026-12-25 (commit 5fed15d,
whose circuits and decks are those of de01cac), schematic, as part of `make
robustness`, both gave 1.260, 1.249 and 1.242 V at tt, slow_cold and fast_hot for
vin_ramp_peak (1.30 V at most), the same to 0.01 mV as before KLU and the flux
offset, and ended in SIGNOFF PASS of benches/startup_cases.toml. The output stays
at 0 V until UVLO releases, follows soft-start, and peaks 320 to 358 us into the
run (read from the run of 2026-12-24; the later run prints no peak time). The runs
took 10.5 to 12.6 CPU minutes on 2026-12-24 and 13.7 to 16.2 on 2026-12-25 (13 to
22 before).

## Simulation

Every converter deck includes benches/simulator.inc, which sets backward Euler
integration (`method=gear maxord=1`) and the KLU solver, and takes the first step
of tran from the configuration's `first_step` (20 ns). Trapezoidal and
second-order gear integration stopped converter runs with 'timestep too small',
and the stops moved with any small change (design notes, converter simulation;
the simulator's notes in the tool notes). Block benches keep their own settings.
The board model carries a 1 A DC current across the coil's inductance alone,
which leaves the board's voltages and currents unchanged and keeps ngspice from
following the coil's DCM ringing at 1 ns steps (design notes, cost of a converter
run).

The decks that start regulating measure their own corner's ramp in a 2.25 us
first run and restart from a vc set on that ramp. A window that must be steady
fails when fb moves by more than 1 mV across it. `make robustness` reruns every
converter deck at every corner with a first step of 15 ns and writes both
figures of every row side by side in doc/robustness.md. Its runs on 2026-12-24
(commit 2f93a34) and on 2026-12-25 (commit 5fed15d, which differs from de01cac in
docs alone, the 20 ns runs being those of the CI run of de01cac above), schematic,
the VIN ramp cases included, each finished all 45 converter runs under both first
steps, gave the same figures to the printed digits, and found all 52 pairs of
figures within 1 mV, 1 us or 3%. The largest moves are
efficiency (75.30 and 75.81 %), load_step_undershoot at slow_cold and 1 MHz
(0.39 mV) and clock_late_peak at fast_hot (0.29 mV); every other figure moved by
at most 0.15 mV, 0.02 us or 0.007 percentage points of regulation error. The 15 ns
runs took 317 CPU minutes on 2026-12-24 and 441 on 2026-12-25 (42 runs, read from
/proc every 5 s).

## Run time

Two runs, which gave the same figures, give the cost of today's CI. The run of
commit 2f93a34 on 2026-12-24 (its figures are those of the results above) took
44 minutes on 8 cores (2,632 s of them in the spec and faults checks) and 329
CPU minutes (user and system time of `.ci/run`, from `/usr/bin/time -v`),
against 69 minutes and about 520 CPU minutes in the run of commit 59be465
(2026-12-23), before KLU and the flux offset on the coil. The run of commit
de01cac on 2026-12-25 took 64.5 minutes (3,849 s in the spec and faults checks)
and 483 CPU minutes (28,901 s user, 93 s system): the ends of each converter
bench's range, and the total (483 against 329), are 1.35 to 1.64 times those of
2026-12-24. As the figures agree to the printed digits, the difference most
likely lies with the machine, whose speed was not measured. The 30 minute aim is
met by neither run (ci_time in signoff/pending). The CPU of each converter run
was read from /proc every 5 s while it ran; "before" is the run of commit
59be465, read from `ps` every 10 s.

| bench | simulated a run | runs | CPU minutes a run, before (59be465) | after (2f93a34) | after (de01cac, 2026-12-25) |
|---|---|---|---|---|---|
| regulation | 2.25 + 40 us | 12 | 4.9 to 17.5 | 3.4 to 7.6 | 4.7 to 10.4 |
| load_step | 2.25 + 50 us | 6 | 6.9 to 19.1 | 4.1 to 9.3 | 6.3 to 12.8 |
| line_step | 2.25 + 80 us | 6 | 14.5 to 28.6 | 11.5 to 13.8 | 18.5 to 22.6 |
| no_load | 125 us | 6 | 9.1 to 30.6 | 7.8 to 17.0 | 10.9 to 27.3 |
| startup | 140 us | 3 | 13.3 to 22.7 | 10.9 to 11.4 | 15.4 to 16.9 |
| iq | 2.25 + 40 us | 2 | 5.0, 8.8 | 3.5, 7.2 | 5.2, 10.4 |
| efficiency | 2.25 + 40 us | 1 | 4.6 | 3.8 | 5.3 |
| clock_late (own row) | 160 us | 3 | 4.5 to 8.4 | 3.1 to 3.4 | 4.2 to 4.7 |
| reenable (own row) | 2.25 + 130 us | 3 | 4.7 to 7.4 | 3.3 to 3.7 | 5.0 to 5.4 |
| block benches (90 of them mismatch samples) and fault runs | | 111 and 6 | under 1 each | under 1 each | under 1 each |

That is 42 converter runs and 3,490 simulated microseconds. The costliest runs
per simulated microsecond are now those at 2 MHz, 0.14 to 0.18 CPU minutes a
microsecond in the run of 2f93a34 (0.18 to 0.25 in that of de01cac), against
0.2 to 0.4 at 2 MHz and slow_cold before, where Sparse 1.3 factored the matrix
badly. Each bench's `minutes` in the configuration is twice
its costliest run before, and was left there.

"+ 2.25" is the first run that measures the ramp.

The run of commit ce931c6 on 2026-12-25, whose cells, decks and configuration are
those of de01cac, gave the figures of the first results table above, compared row by
row against its values.csv (regulation as its overall range), on a clean clone with
an empty HOME and took 41.8 minutes and 305 CPU minutes (18,266 s user and 61 s
system, from `/usr/bin/time -v`), with a few short operating-point decks of about 20 s
each running beside it in its first 10 minutes.

### The next step's runs

The next step puts the VIN/R ramp, the fast network, the two-sided boost, both
uv trips, the clamp at the ramp's peak and the forced off-time into the cells.
They were built and run on 2026-12-25 (commits f2d688f and 1714121, design notes,
fast network and boost) and are held out of main, because the converter decks did
not all find their operating point with them. With them the load steps run
115 us after a step at 30 us, as the model's slowest offset case plus 20% asks:
at the rates of the run of de01cac (0.126, 0.130 and 0.121 CPU minutes a
microsecond at 1 MHz, 0.232, 0.245 and 0.216 at 2 MHz) the six runs of 147.25 us
take about 158 CPU minutes against about 58 for today's 54.5 us, and CI about 583.
A partial CI run of 1714121 on 2026-12-25, with this session's other runs on the
same cores, spent 13 to 21 CPU minutes on each no_load and startup run.

## Running it

Two commands set up a fresh machine and run everything:

    make signoff    # sign-off of the converter
    make test       # pytest, the pending list, then `signoff run` on every configuration

`make sim BENCH=load_step CORNER=tt` runs one bench at one corner while designing.
`python3 -m katydid.model [NETWORK]` runs the averaged model in time (design
notes, averaged model in time, and fast network and boost) for
tests/cases/type3_fast.spice, the all-rppd network with the boost's wind port
that is not in the cells yet, or NETWORK: the boost's window over bound, span and
hold at the locked corners and the five crossings with offsets opposed, then the
load steps, starts, EN glitch and FSEL changes with the design's boost and the
transistor run lengths they imply. It takes about 6 minutes on two free cores,
exits with 1 while the design's boost (1.7 uA over 200 mV, held 50 us) lies
outside the window, which it does by 2.2 us of band entry, and with 2 on a missing
or garbled input. `python3 -m katydid.loop` prints the loop calculation of the design notes
(crossover, phase margin and load-step recovery time at every corner, crossing
and operating point, with the ramp's height scaled as a VIN/R ramp gives it) for
cells/type3.spice, or for another netlist of the network given as its argument;
it exits with 1 while a loop row is missed, which it is for the cells' network
(31.3 degrees at the crossing fast_cold_high and 33.1 at fast_hot, both at 2 MHz and
5 mA) and not for tests/cases/type3_fast.spice
(46.7 degrees and 97.4 kHz at worst). Outside CI, `make crossings` runs the block benches and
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
| katydid/ | waveform measurements run as the benches' post scripts, the robustness comparison, the loop calculation and the averaged model in time |
| tests/ | pytest tests of the measurements and the models, test inputs (the candidate network among them) and the planted faults |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design notes, the design review table and the robustness run |
