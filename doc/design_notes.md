# Design notes

## Loop calculation

The Type III network is sized from the averaged small-signal loop, which
`python3 -m katydid.loop [NETWORK]` evaluates at every corner and operating point
for cells/type3.spice or another netlist of the network, and prints as the tables
below. It is a calculation (numpy), not a simulation, and
its inputs come from the schematic's block benches. It shares its board, plant,
modulator and network with the averaged model in time (katydid/model.py, below).
The command bench that will judge the rows loop_crossover and loop_phase_margin,
with inputs from CI's own block runs, is not built yet.

The loop is the product of four parts:
- The network, solved node by node from cells/type3.spice with each part's value
  at the corner, the kit's end capacitance of every resistor, the cell's wire
  loads, about 0.5 pF on inn (half of the input device's 0.88 pF of gate
  capacitance, because the tail follows inn by half, plus its drain overlap) and
  130 fF on vc.
- The amplifier as one pole with the DC gain and GBW that ea_loop measures, so
  the amplifier's lag at the network's noise gain is counted.
- The modulator, (1 - fs·t_reset)/Vp, with a 25 ns delay for the PWM comparator
  and driver.
- The plant below, with the coil's 1.48 ohm, the measured switch resistance and
  the board's Schottky model (its drop and dynamic resistance at the corner's
  temperature), and the load as a resistor VOUT/I.

### Plant

The continuous-conduction boundary lies at

    I_b = (VIN - VOUT - R·I_b)·D / (2·L·fs)

with R the switch and coil resistance. It is 90 to 97 mA at 1 MHz and 45 to 47 mA
at 2 MHz over the corners, so the converter reaches continuous conduction only at
2 MHz and 50 mA, 6 to 11% above the boundary.

In continuous conduction the duty-to-output transfer is

    G_vd(s) = (VIN + V_D - R_on·I) · Z_L / (Z_L + R_s + s·L)

with Z_L the load in parallel with C and its ESR, and R_s the coil's 1.48 ohm
plus the switch's share D·R_on and the diode's share (1 - D)·r_d. The 2.3 ohm of
series loss at tt against sqrt(L/C) = 0.69 ohm splits the 23 kHz resonance into
two real poles.

In discontinuous conduction the plant is a single low pole. For the ideal stage,
with M = VOUT/VIN, K = 2·L·fs/R and D = M·sqrt(K/(1 - M)),

    G_vd(s) = G_d0 / (1 + s/ω_p),  G_d0 = 2·VOUT/D · (1 - M)/(2 - M),
    ω_p = (2 - M) / ((1 - M)·R·C)

which gives D = 0.090, G_d0 = 10.4 V/V and a 0.17 kHz pole at 1 MHz, 5 mA and
3.3 V. The calculation takes the same reduced-order model from the averaged coil
current per period, with the diode drop and the resistive drops, and
differentiates it numerically. At tt:

| case | D | plant | plant poles |
|---|---|---|---|
| CCM, 2 MHz, 50 mA | 0.443 | 3.28 V/V | 8.5 and 69 kHz |
| DCM, 1 MHz, 5 mA | 0.098 | 10.1 V/V | 0.16 kHz |
| DCM, 1 MHz, 50 mA | 0.330 | 3.0 V/V | 1.5 kHz |
| DCM, 2 MHz, 5 mA | 0.138 | 7.2 V/V | 0.16 kHz |

The modulator gives 0.93/V at 1 MHz and 0.91/V at 2 MHz at tt.

The plant at 5 mA is about 20 times weaker than the continuous plant near the
crossover, so a network that crosses at 40 to 80 kHz in CCM crosses near 2 kHz at
5 mA. There the plant's pole and the integrator take about 175 degrees, and the
phase margin is roughly 5 degrees plus atan(crossover / first zero). That is why
the first zero must sit near 1.5 kHz, and why uv_comp carries the load step.

### Network

| part | value | sets |
|---|---|---|
| R1 | 220 kohm | input, with R2 the mid-band gain of 3 |
| R2, C1 | 660 kohm, 30 pF | first zero 8.1 kHz |
| R1 + R3, C3 | 288 kohm, 7.8 pF | second zero 71 kHz |
| R3, C3 | 68 kohm, 7.8 pF | first pole 300 kHz |
| R2, C2 | 660 kohm, 0.49 pF | second pole 500 kHz |
| Riso | 100 kohm | isolates comp from the ov_comp and uv_comp currents |

Every resistor of the network is rppd. Riso is 100 kohm, so the 30 uA pull-down of
ov_comp moves vc by 3 V and wins against any amplifier output, while uv_comp's
2.5 uA lifts vc by about 0.25 V. With the corners' R·C the zeros and poles move as
follows:

| corner | zeros | poles | integrator |
|---|---|---|---|
| tt | 8.12 and 71.16 kHz | 304 and 507 kHz | 23.70 kHz |
| slow_cold | 6.78 and 59.41 kHz | 254 and 423 kHz | 19.79 kHz |
| fast_hot | 9.82 and 86.06 kHz | 368 and 613 kHz | 28.66 kHz |

### Inputs

Every input comes from a run of 2026-12-24 on the schematic, by `signoff sim
signoff/katydid_buck.toml BENCH --corner C` unless stated:

| corner | VIN | diode at 50 mA | switch (switch) | Vp at 1 / 2 MHz (ramp) | reset (ramp) | EA gain, GBW (ea_loop) | uv trip below VREF (uv_trip) | rppd, rhigh, cmim over tt |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V | 0.319 V | 0.479 ohm | 1.052 / 1.040 V | 25.9 ns | 98.9 dB, 15.5 MHz | 17.9 mV | 1, 1, 1 |
| slow_cold | 3.0 V | 0.417 V | 0.606 ohm | 0.739 / 0.726 V | 31.6 ns | 104.9 dB, 27.1 MHz | 17.6 mV | 1.089, 1.454, 1.100 |
| fast_hot | 3.6 V | 0.171 V | 0.432 ohm | 1.486 / 1.476 V | 20.9 ns | 77.8 dB, 11.1 MHz | 18.2 mV | 0.918, 0.596, 0.900 |

The diode drop is the board model's Schottky equation at the corner's
temperature (hand calculation). The passive factors come from the hand-run decks
above. ea_loop ran with the candidate network below as its load, and its gain and GBW lie within 0.1 dB and 0.4 MHz of the CI run of 2026-12-23 with the landed network. The ramp's valley does not
enter the loop, so the Vp of the ramp bench at the corner's VIN is what counts.

### Loop

Generated by `python3 -m katydid.loop` at commit 91de5fe, whose cells are those of
main, for cells/type3.spice from the inputs above, with the ramp's measured height
(hand calculation on figures of the schematic). At later commits the command
scales the ramp's height as a VIN/R ramp gives it (below, fast network, VIN/R ramp
and two-sided boost) and prints other figures.

| corner | clock | load | mode | duty | boundary | crossover | margin to 100 kHz | phase margin | margin to 45 deg |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 5 mA | DCM | 0.098 | 96 mA | 6.7 kHz | 93.3 kHz | 44.3 deg | -0.7 deg |
| tt | 1 MHz | 50 mA | DCM | 0.330 | 96 mA | 14.1 kHz | 85.9 kHz | 73.2 deg | 28.2 deg |
| tt | 2 MHz | 5 mA | DCM | 0.138 | 47 mA | 5.4 kHz | 94.6 kHz | 38.2 deg | -6.8 deg |
| tt | 2 MHz | 50 mA | CCM | 0.443 | 47 mA | 71.3 kHz | 28.7 kHz | 68.7 deg | 23.7 deg |
| slow_cold | 1 MHz | 5 mA | DCM | 0.113 | 90 mA | 7.2 kHz | 92.8 kHz | 52.5 deg | 7.5 deg |
| slow_cold | 1 MHz | 50 mA | DCM | 0.380 | 90 mA | 16.5 kHz | 83.5 kHz | 82.7 deg | 37.7 deg |
| slow_cold | 2 MHz | 5 mA | DCM | 0.159 | 45 mA | 5.7 kHz | 94.3 kHz | 45.4 deg | 0.4 deg |
| slow_cold | 2 MHz | 50 mA | CCM | 0.499 | 45 mA | 101.4 kHz | -1.4 kHz | 60.3 deg | 15.3 deg |
| fast_hot | 1 MHz | 5 mA | DCM | 0.085 | 97 mA | 6.4 kHz | 93.6 kHz | 37.2 deg | -7.8 deg |
| fast_hot | 1 MHz | 50 mA | DCM | 0.287 | 97 mA | 12.5 kHz | 87.5 kHz | 63.9 deg | 18.9 deg |
| fast_hot | 2 MHz | 5 mA | DCM | 0.119 | 47 mA | 5.2 kHz | 94.8 kHz | 32.0 deg | -13.0 deg |
| fast_hot | 2 MHz | 50 mA | CCM | 0.385 | 47 mA | 49.5 kHz | 50.5 kHz | 71.9 deg | 26.9 deg |

The landed network misses both loop rows, as the design review found: 32.0
degrees at fast_hot, 2 MHz, 5 mA, where the corners' R·C puts the first zero at
9.8 kHz against a crossover near 5 kHz, and 101.4 kHz at slow_cold, 2 MHz, 50 mA.
The rows are judged by the loop model, which is not built yet.

### Candidate network

A network with its first zero near 1.5 kHz meets both rows by the same
calculation, with 55.4 degrees at the worst point (fast_hot, 2 MHz, 5 mA) and at
most 77.3 kHz (slow_cold, 2 MHz, 50 mA). It is not in cells/type3.spice yet,
because the converter benches cannot settle with it (design failures, slower loop).

| part | device | value at tt | sets |
|---|---|---|---|
| R1 | rhigh, 0.5/722.5 um | 2.34 Mohm | integrator with C1 (1.93 kHz) |
| R2 | rppd, 0.5/5829 um | 2.96 Mohm | mid-band gain R2/R1 = 1.27 |
| C1 | two cap_cmim, 108 by 108 um | 35.0 pF | first zero 1.54 kHz with R2 |
| R3 | rppd, 0.5/200 um | 102 kohm | first pole 835 kHz with C3 |
| C3 | cap_cmim, 35.3 by 35.3 um | 1.87 pF | second zero 34.8 kHz with R1 + R3 |
| C2 | cap_cmim, 9.4 by 9.4 um | 0.13 pF | second pole 403 kHz with R2 |

R2 sits on the inn side of C1, and the bottom plates of C1 and C3 face comp and
fb, which are driven. R1 is rhigh and R2 rppd on purpose. rhigh falls by
2300 ppm/K and rppd rises by 170 ppm/K, and the kit's corner libraries put rhigh
at 1.454 and 0.596 times its typical value at slow_cold and fast_hot, against
1.089 and 0.918 for rppd (hand-run ngspice decks of one resistor with the kit's
corner libraries, 2026-12-24). So R2/R1 is 0.75 times its typical value at
slow_cold, where the small ramp makes the CCM plant strongest, and 1.54 times at
fast_hot, where the 5 mA plant is weakest. With both in rhigh the network's R·C
spreads by 3 times over the corners, and none of 200 networks drawn with a fixed
seed in the zero windows (1.5 to 2 kHz, 23 to 35 kHz) met both rows. The network
holds 37.0 pF and about 12,400 squares of rppd, over the plan's 3,000, almost all
of it R2. Its zeros, poles and loop by `python3 -m katydid.loop` on a netlist of
these parts:

| corner | zeros | poles | integrator |
|---|---|---|---|
| tt | 1.54 and 34.77 kHz | 403 and 835 kHz | 1.93 kHz |
| slow_cold | 1.28 and 21.98 kHz | 336 and 697 kHz | 1.21 kHz |
| fast_hot | 1.86 and 63.34 kHz | 487 and 1009 kHz | 3.60 kHz |

| corner | clock | load | mode | duty | boundary | crossover | margin to 100 kHz | phase margin | margin to 45 deg |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 5 mA | DCM | 0.098 | 96 mA | 2.2 kHz | 97.8 kHz | 63.0 deg | 18.0 deg |
| tt | 1 MHz | 50 mA | DCM | 0.330 | 96 mA | 5.3 kHz | 94.7 kHz | 97.3 deg | 52.3 deg |
| tt | 2 MHz | 5 mA | DCM | 0.138 | 47 mA | 1.7 kHz | 98.3 kHz | 56.4 deg | 11.4 deg |
| tt | 2 MHz | 50 mA | CCM | 0.443 | 47 mA | 42.7 kHz | 57.3 kHz | 110.0 deg | 65.0 deg |
| slow_cold | 1 MHz | 5 mA | DCM | 0.113 | 90 mA | 2.0 kHz | 98.0 kHz | 67.0 deg | 22.0 deg |
| slow_cold | 1 MHz | 50 mA | DCM | 0.380 | 90 mA | 4.9 kHz | 95.1 kHz | 104.1 deg | 59.1 deg |
| slow_cold | 2 MHz | 5 mA | DCM | 0.159 | 45 mA | 1.6 kHz | 98.4 kHz | 60.2 deg | 15.2 deg |
| slow_cold | 2 MHz | 50 mA | CCM | 0.499 | 45 mA | 77.3 kHz | 22.7 kHz | 102.7 deg | 57.7 deg |
| fast_hot | 1 MHz | 5 mA | DCM | 0.085 | 97 mA | 2.8 kHz | 97.2 kHz | 61.8 deg | 16.8 deg |
| fast_hot | 1 MHz | 50 mA | DCM | 0.287 | 97 mA | 6.7 kHz | 93.3 kHz | 92.1 deg | 47.1 deg |
| fast_hot | 2 MHz | 5 mA | DCM | 0.119 | 47 mA | 2.2 kHz | 97.8 kHz | 55.4 deg | 10.4 deg |
| fast_hot | 2 MHz | 50 mA | CCM | 0.385 | 47 mA | 35.0 kHz | 65.0 kHz | 97.6 deg | 52.6 deg |

### Recovery after a load step

After a 5 to 50 mA step the duty must rise by 0.2 to 0.3, so vc must move by
about Vp times that change (204 to 409 mV). uv_comp catches the output at its
trip, 17.6 to 18.2 mV below VREF, and switches on and off there, so fb stays at
the trip until the integrator has moved comp by the whole swing. With the trip
as its error, comp moves at trip/(R1·C1), after a first step of R2/R1 times the
trip, so the hold lasts (swing - trip·R2/R1)·R1·C1/trip. The output then closes
the last 18 mV on the slowest closed-loop pole at 50 mA and comes within 1 mV
after a further τ·ln(18). The run length is the 30 us before the step plus that
time, and the CPU time counts 0.14 to 0.4 CPU minutes a simulated microsecond
(backward Euler) over the run and its 2.25 us preset. For the landed network:

| corner | clock | vc swing | hold at the uv trip | slow time constant | within 1 mV after the step | run length | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 250 mV | 74 us | 24 us | 144 us | 174 us | 25 to 71 |
| tt | 2 MHz | 335 mV | 106 us | 20 us | 163 us | 193 us | 27 to 78 |
| slow_cold | 1 MHz | 204 mV | 69 us | 21 us | 130 us | 160 us | 23 to 65 |
| slow_cold | 2 MHz | 264 mV | 97 us | 24 us | 165 us | 195 us | 28 to 79 |
| fast_hot | 1 MHz | 306 mV | 77 us | 28 us | 159 us | 189 us | 27 to 76 |
| fast_hot | 2 MHz | 409 mV | 108 us | 16 us | 154 us | 184 us | 26 to 74 |

For the candidate network:

| corner | clock | vc swing | hold at the uv trip | slow time constant | within 1 mV after the step | run length | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 250 mV | 1043 us | 104 us | 1342 us | 1372 us | 192 to 550 |
| tt | 2 MHz | 335 mV | 1433 us | 128 us | 1803 us | 1833 us | 257 to 734 |
| slow_cold | 1 MHz | 204 mV | 1395 us | 134 us | 1781 us | 1811 us | 254 to 725 |
| slow_cold | 2 MHz | 264 mV | 1845 us | 155 us | 2289 us | 2319 us | 325 to 929 |
| fast_hot | 1 MHz | 306 mV | 656 us | 80 us | 888 us | 918 us | 129 to 368 |
| fast_hot | 2 MHz | 409 mV | 907 us | 103 us | 1205 us | 1235 us | 173 to 495 |

The six load_step runs would take 155 to 443 CPU minutes with the landed network
and 1,330 to 3,800 with the candidate, against the 200 CPU minutes that the whole
CI aims at. The hold sets the time, and it scales with R1·C1, which the loop rows
fix near the candidate's 82 us: more mid-band gain takes the CCM crossover at
slow_cold over 100 kHz, and a higher first zero takes the margin at fast_hot and
5 mA under 45 degrees. So load_step_recovery cannot be decided by a CI run with a
network that meets the loop rows and the present uv_comp. A shorter recovery
needs a change outside the linear network, for example a bounded current that
uv_comp draws from the summing node inn instead of pushing into vc, so that comp
itself rises at that current over C1 while fb sits at the trip.

## Averaged model in time

`python3 -m katydid.model [NETWORK]` integrates the large-signal averaged converter
with scipy's solve_ivp and prints the cases below as tables. It shares the board,
plant, modulator and network with the loop calculation, which now reads them from
the same module. Every figure in this section comes from the model unless it is
marked as a schematic run.

### Equations

The continuous states are the network's node voltages (every node of the type3
cell except fb and comp), the amplifier's state x, ss, the output capacitor's
voltage and, in continuous conduction, the coil current.

- Network: C·dv/dt = -G·v + g_fb·FB + c_fb·dFB/dt - g_comp·comp - c_comp·dcomp/dt + i,
  with G and C taken from the loop calculation's nodal matrices at the corner.
  i holds uv_comp's push and ov_comp's sink on vc and the boost's draw on wind.
  The ESR's share of dFB/dt is left out of the coupling through C3 (a few nA).
- Amplifier: τ·dx/dt = A·(min(VREF, SS) + Vos - inn) - x, τ = A/(2π·GBW),
  comp = x held between the amplifier's floor and clamp, and x stops at either.
- Modulator: D = fs·t_reset + (1 - fs·t_reset)·(vc - valley)/Vp, and 0 below the
  valley, because the switch is on through the reset while vc is above the valley.
- Discontinuous conduction: the coil's average current per cycle from the peak
  (VIN - VOUT)·D·T/L with the resistive drops and the Schottky's drop, as in the
  loop calculation. Continuous conduction:
  L·di/dt = D·(VIN - R_on·i + V_D) - V_D - R_coil·i - FB.
  The mode is chosen on the logic grid: DCM turns CCM when the conducting fraction
  reaches one (or the output is below the diode's drop), CCM turns DCM when the
  valley i - Δi/2 reaches zero.
- Output: C·dv/dt = i_coil - i_load, FB = v + ESR·(i_coil - i_load).
- Soft-start: dss/dt = VREF/T_ss·(1 - 7·clip((ss - FB - V_clamp)/30 mV, 0, 1)).
  While disabled ss is held at FB above 0.5 V and grounded below, and the
  control starts 2 us after EN rises.
- Comparators, the boost's latch and the mode are decided every 0.1 us, and the
  comparators act 0.2 us after they see FB. uv_comp pushes 2.5 uA into vc while FB
  lies more than its trip below inn (or below VREF for the landed cell), and ov_comp
  sinks 30 uA from vc above its trip.
- Boost: I = I_max·clip((wind - inn)/20 mV, 0, 1) drawn from wind, enabled by
  uv_comp's trip, held until inn - FB falls under the release error, and off
  while x sits within 1 mV of the clamp.

We first released the boost on R2's drop. That drop carries C3's
current whenever FB moves, so at every uv_comp toggle it fell under 1 mV and the
boost let go 15 us after the step with FB still 16 mV low. The model now releases
on inn - FB, and R2's drop only shapes the current.

Between decisions the model integrates stretches of up to 5 us with LSODA, ended
early by FB crossing either trip. A stretch that stalls LSODA after a mode change
is redone by Radau. A case takes 0.2 to 2 CPU seconds, and the whole command about
4 minutes on two processes.

### Inputs

| input | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| ramp valley | 0.466 V | 0.393 V | 0.548 V | ramp, `signoff sim`, schematic, 2026-12-24 |
| amplifier clamp | 1.719 V | 1.750 V | 1.658 V | hand-run ngspice deck of ea alone, .op, schematic, 2026-12-24 |
| amplifier floor | 37 mV | 27 mV | 55 mV | the same deck |
| ov trip | 1.2591 V | 1.2500 V | 1.2743 V | ov_trip, whole CI run, schematic, 2026-12-23 |
| soft-start ramp | 69.4 us | 82.3 us | 58.1 us | softstart, the same CI run |
| soft-start clamp | 393 mV | 400 mV | 387 mV | softstart, the same CI run |
| uv trip | 17.9 mV | 17.6 mV | 18.2 mV | uv_trip, `signoff sim`, schematic, 2026-12-24 |

The amplifier's gain and GBW, Vp, the reset and the switch are the loop
calculation's inputs. The offsets are 3 sigma from fixed-seed mismatch at tt and
are used at every corner: the amplifier's sigma is 0.908 mV (ea_offset,
`--samples 30`, schematic, 2026-12-24, offset -2.29 to 1.43 mV, mean -0.17 mV),
and uv_comp's 0.725 mV (uv_trip, 30 samples, the same day). The soft-start's
spread at the crossings is 55.2 to 86.6 us (`make crossings`, schematic,
2026-12-22). The 200 ns comparator delay and the 2 us bias-good wait are the
plan's figures, since no bench measures them yet.

"Opposed" offsets are taken both ways: FB regulating 2.7 mV high with the uv trip
2.2 mV deeper, and the reverse.

At fast_hot the amplifier's clamp lies 0.38 V under the ramp's 2.03 V peak, so
the duty can reach only about 0.73 there. The plan places the clamp just above
the peak. That is enough for 50 mA, but the start-up's first cycles are limited by it.

### Landed network

With the landed type3 and uv_comp referred to VREF, as in the cells, the model
predicts the following load steps (5 to 50 mA, 100 ns edge). The transistor run is
30 us before the step, the later of the recovery peak and the band entry, and
10 us of margin, at 0.14 to 0.4 CPU minutes a simulated microsecond with the
2.25 us preset.

| corner | clock | offsets | undershoot | ratio | recovery peak | band entry | transistor run | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | nominal | 19.0 mV | 0.048 | 152 us | 126 us | 192 us | 27 to 78 |
| tt | 1 MHz | high, deep | 23.7 mV | 0.053 | 129 us | 142 us | 182 us | 26 to 74 |
| tt | 1 MHz | low, shallow | 14.3 mV | 0.051 | 187 us | 160 us | 227 us | 32 to 92 |
| tt | 2 MHz | nominal | 20.0 mV | 0 | none | 172 us | 212 us | 30 to 86 |
| tt | 2 MHz | high, deep | 23.8 mV | 0 | none | 149 us | 189 us | 27 to 76 |
| tt | 2 MHz | low, shallow | 18.1 mV | 0 | none | 217 us | 257 us | 36 to 104 |
| slow_cold | 1 MHz | nominal | 18.6 mV | 0.018 | 164 us | 133 us | 204 us | 29 to 83 |
| slow_cold | 1 MHz | high, deep | 23.4 mV | 0.017 | 143 us | 113 us | 183 us | 26 to 74 |
| slow_cold | 1 MHz | low, shallow | 13.8 mV | 0.015 | 213 us | 177 us | 253 us | 36 to 102 |
| slow_cold | 2 MHz | nominal | 18.8 mV | 0 | none | 179 us | 219 us | 31 to 89 |
| slow_cold | 2 MHz | high, deep | 23.6 mV | 0 | none | 155 us | 195 us | 28 to 79 |
| slow_cold | 2 MHz | low, shallow | 14.0 mV | 0 | none | 235 us | 274 us | 39 to 111 |
| fast_hot | 1 MHz | nominal | 19.5 mV | 0.104 | 142 us | 164 us | 204 us | 29 to 82 |
| fast_hot | 1 MHz | high, deep | 24.3 mV | 0.102 | 123 us | 149 us | 188 us | 27 to 76 |
| fast_hot | 1 MHz | low, shallow | 15.5 mV | 0.089 | 176 us | 191 us | 231 us | 33 to 93 |
| fast_hot | 2 MHz | nominal | 31.5 mV | 0 | none | 151 us | 191 us | 27 to 77 |
| fast_hot | 2 MHz | high, deep | 32.6 mV | 0 | none | 133 us | 173 us | 24 to 70 |
| fast_hot | 2 MHz | low, shallow | 30.8 mV | 0 | none | 179 us | 219 us | 31 to 89 |

At 2 MHz the output comes back from below and never rises above its level, so
the run ends at the band entry. The six nominal runs come to 1,222 us, 173 to
494 CPU minutes, and the worst of each case's offsets to 1,461 us, 206 to 590 CPU minutes.
The model agrees with the one transistor load step run to 200 us (tt, landed
network): ratio 0.048 against 0.047 at 1 MHz, and a band entry of 172 us at 2 MHz
where the run, 170 us after the step, had not decided. uv_comp holds FB at its
trip for 72 us at tt and 1 MHz, against 74 us from the loop calculation's hold.

| corner | start: settle, peak (nominal) | start, worst over offsets and soft-start spread | EN glitch: dip, peak, band entry | FSEL 1 to 2 MHz, 5 mA: dip, band entry | FSEL 2 to 1 MHz, 50 mA: peak, band entry |
|---|---|---|---|---|---|
| tt | 103.0 us, 1.2566 V | 116.1 us, 1.2634 V | 16.0 mV, 1.2150 V, 77 us | 2.1 mV, 84 us | 1.2190 V, 102 us |
| slow_cold | 115.2 us, 1.2503 V | 120.1 us, 1.2593 V | 15.9 mV, 1.2208 V, 85 us | 1.7 mV, 78 us | 1.2146 V, 72 us |
| fast_hot | 93.5 us, 1.2627 V | 115.9 us, 1.2697 V | 16.3 mV, 1.2147 V, 118 us | 2.5 mV, 155 us | 1.2215 V, 110 us |

Every start settles inside 150 us and stays under 1.30 V, but the model's nominal
peaks (1.250 to 1.263 V) lie above the 1.219 to 1.242 V of the schematic's
start-up runs (startup_peak, whole CI runs of commits 2f93a34 and de01cac). The
model leaves out the amplifier's input range, which holds FB near 0.4 V for the
first 25 us on transistors. The EN glitch never leaves 1.2 V within 3%.

### Boost window

The figures of this subsection and the next two come from the model of commit
91de5fe, before the hold, the forced off-time and the crossings went in; the
command now prints the tables of the section on the fast network and boost.

The window was scanned on a grid of 0.3, 0.6, 1, 2 and 3 uA with the candidate
network (its wind port between R2 and C1), uv_comp referred to inn, a 1 mV
release and offsets opposed both ways, at every corner. The start-up cases
include the soft-start's spread at the crossings.

| boost current | starts clean | worst peak over the ov trip | clears the tail in 60 us | worst ratio |
|---|---|---|---|---|
| 0.3 uA | no | +21.0 mV | no | 1.03 |
| 0.6 uA | no | +21.1 mV | no | 1.41 |
| 1 uA | no | +21.0 mV | no | 1.58 |
| 2 uA | no | +21.1 mV | no | 2.03 |
| 3 uA | no | +21.2 mV | no | 2.33 |

No current starts cleanly and none clears the tail, so the model gives no window
and no release error. A scan at tt with the boost's span at 20, 100 and 400 mV
(0.3 to 3 uA, nominal offsets) found none either. The ratio falls with the span
but the band entry stays beyond 150 us.

- **Start-up.** The amplifier drives comp as a non-inverting stage, so comp
  follows SS volt for volt while C1 holds its charge. Over the soft-start, vc must
  rise only about 0.33 V while SS rises 1.2 V, so C1 must give up about 0.9 V. It
  can only do so through R1 at (FB - inn)/(R1·C1), which needs FB about
  0.9 V·R1·C1/T_ss (about 1 V with the candidate's 82 us) above SS. FB therefore
  runs ahead of SS and reaches the ov trip near 60 us, and sits at it for the rest
  of the 250 us run. uv_comp never trips, because FB stays above inn, so a boost
  that only draws from wind never acts. The design review's R25 assumed FB lagging
  SS. With the landed network (R1·C1 6.6 us) the same lead is about 80 mV, and the
  start settles.
- **Load step.** The boost winds C1 while the DCM plant at 50 mA (pole near
  1.5 kHz) is still recharging the output, so the integrator overshoots its final
  charge. At 1 uA the output rises 0.4 to 1.6 times the undershoot above its
  level, peaks 37 to 105 us after the step, and has not re-entered the 1 mV band
  by 300 us.

The figures of the candidate network with the plan's 1 uA boost (no boost lies
inside a window) are:

| corner | undershoot 1 / 2 MHz | ratio 1 / 2 MHz | recovery peak 1 / 2 MHz | band entry | start: settle, peak |
|---|---|---|---|---|---|
| tt | 19.3 / 20.3 mV | 1.50 / 0.41 | 87 / 51 us | beyond 300 us | not within 250 us, 1.2800 V |
| slow_cold | 18.9 / 18.9 mV | 0.80 / 0.49 | 105 / 61 us | beyond 300 us | not within 250 us, 1.2640 V |
| fast_hot | 19.6 / 24.2 mV | 1.57 / 0.90 | 69 / 37 us | beyond 300 us | not within 250 us, 1.2873 V |

With opposed offsets the undershoot spans 16.7 to 26.0 mV and the ratio 0.37 to
1.58. The transistor run lengths for the candidate are undecided, because no case
enters the band within the model's run. The EN glitch peaks at 1.260 to 1.278 V
and the FSEL changes leave the output outside the 1 mV band at 300 us.

### Not modelled or not run

- The boost's own offset was left at zero, and its release and current
  characteristic are assumptions until a cell and its boost_release runs exist.
- The amplifier's input range, the soft-start device's hand-over and the PWM
  comparator's delay are not in the model.
- The comparator delay and the bias-good wait are the plan's figures, not runs.
- No converter run was made, so model_agreement is not checked against a new
  transistor load step.

### Boost variants with the candidate network

The candidate network (R1·C1 82 us, first zero 1.54 kHz) is kept, and the boost is
changed around it. Every figure below comes from the averaged model
(`katydid.model` with the Boost options below, run on fixed grids on 2026-12-24),
offsets opposed, 1 uA = bound, span = error at which the current saturates. The
screening cases are the worst ones of the plan's boost: tt 1 MHz and fast_hot 2 MHz
load steps with FB high and the uv trip deep, and the starts at tt (FB high) and
fast_hot (FB low, 55.2 us soft-start).

#### Two-sided boost

- I = s·I_max·clip(s·(inn - FB)/span, 0, 1) drawn from wind, with s = +1 from uv_comp's
  trip below inn and s = -1 from a second trip the uv trip's distance above inn.
- Held while s·(inn - FB) stays at or above the release, off at the amplifier's clamp.

The grid was 0.3, 1, 3 and 5 uA by 5, 20 and 100 mV by 0.3, 1 and 3 mV (36 points).

| bound | span | starts clean (tt, fast_hot) | worst start settle | tt 1 MHz ratio | fast_hot 2 MHz undershoot, ratio | band entry |
|---|---|---|---|---|---|---|
| 0.3 uA | 5 to 100 mV | no, 8 to 11 mV over the ov trip | 107 to 163 us | 0.35 to 1.14 | 33 to 43 mV, 0 to 0.51 | 185 us or beyond 300 us |
| 1 uA | 5 mV | yes | 86 us | 1.31 to 1.39 | 26.0 mV, 1.30 to 1.32 | beyond 300 us |
| 1 uA | 20 mV | yes | 71 us | 1.13 to 1.18 | 26.0 mV, 0.94 to 1.02 | beyond 300 us |
| 1 uA | 100 mV | no, 3.5 mV over | 95 us | 0.90 to 0.92 | 33.7 mV, 0.10 to 0.12 | 209 to 221 us at fast_hot, beyond 300 us at tt |
| 3 uA | 5 to 100 mV | 100 mV only | 69 us | 0.99 to 1.17 | 27 to 44 mV, 0.64 to 0.99 | beyond 300 us |
| 5 uA | 5 to 100 mV | 100 mV only | 87 us | 0.94 to 2.20 | 26 to 37 mV, 0.95 to 1.64 | 300 us or beyond |

The second trip mends the start. FB above inn now sources from wind and takes C1's
0.9 V off in the ramp's time, so at 1 uA and 20 mV both starts settle in 70 to 71 us
and peak 21 to 25 mV under the ov trip. The release level changes nothing by more
than a few percent. No point gives a load step that clears. The 1 MHz step still
overshoots, by 0.35 to 2.2 times its undershoot over the grid and 1.1 to 1.4 times
at the points that start cleanly. The second trip acts only on the part of the
overshoot above it, and the output then rings between the two trips (at 1 uA and
20 mV uv_comp is still tripping 269 us after the step). We found no window.

#### Linear and charge-bounded boosts

- Linear: I = g·(inn - FB) on both sides, bounded at 5 uA. It is a resistor of 1/g
  in parallel with R1 into C1 while a trip is active, so R1·C1 falls to
  C1/(1/R1 + g) during the trip (0.43 uS for R1 alone).
- Charge-bounded: the two-sided 1 uA, 20 mV boost whose draw stops after a charge Q
  per trip and rearms when the error is back under the release. The source side is
  left unbounded, because the start needs about 30 pC from wind.

| variant | start tt / fast_hot | tt 1 MHz: ratio, band entry | fast_hot 2 MHz: undershoot, band entry |
|---|---|---|---|
| g 1 uS | not settled / 194 us, over the ov trip | 0, beyond 300 us | 51.0 mV, beyond 300 us |
| g 2 uS | 205 / 146 us, over the ov trip | 0.29, beyond 300 us | 46.2 mV, 256 us |
| g 5 uS | 116 / 100 us, over the ov trip | 0.64, beyond 300 us | 38.9 mV, 119 us |
| g 10 uS | 95 / 81 us, 4 mV over | 0.92, beyond 300 us | 33.7 mV, 220 us |
| g 20 uS | 85 / 73 us | 1.04, beyond 300 us | 29.4 mV, 273 us |
| Q 7 pC | 70 us (tt) | 0, beyond 300 us | 26.0 mV, beyond 300 us |
| Q 9 pC | 70 us (tt) | 0.27, beyond 300 us | 26.0 mV, beyond 300 us |
| Q 11 pC | 70 us (tt) | 1.17, beyond 300 us | 26.0 mV, beyond 300 us |

A gain low enough to damp the 1 MHz step (1 to 2 uS, a boosted R1·C1 of 14 to
25 us) lets the fast_hot 2 MHz step undershoot 46 to 51 mV and leaves the start
over the ov trip. A gain that starts cleanly (20 uS or more) overshoots at 1 MHz.
The charge the draw must deliver is C1 times the rise of vc from 5 to 50 mA, 7.9 to
12.9 pC over the corners and clocks (0.20 to 0.41 V). Q under it leaves a tail that
the 82 us integrator cannot clear, and Q at it overshoots, so the bound would have
to be exact at each corner. We found no window here either.

#### C1 preset at enable

This was not run. A preset changes only the start, and the start already passes
with the two-sided boost. Every variant above fails on the load step, which no
preset touches.

#### Transistor runs

No load step of any variant enters the 1 mV band within the 60 us budget, and most
do not enter it in the model's 300 us. The run lengths are therefore undecided, and
no CPU figure at 0.14 to 0.4 CPU minutes a simulated microsecond can be given. The
one decided case near the budget, g 5 uS at fast_hot and 2 MHz (band entry 119 us,
run at least 159 us, 23 to 65 CPU minutes), undershoots 38.9 mV and so fails anyway.

#### Model options

`Boost` takes `sides` ("draw" or "both"), `upper` (the second trip above inn, or
the uv trip when None), `sense` ("wind" for R2's drop or "error" for inn - FB) and
`charge` (C per trip on the draw side, or None). The defaults are the plan's boost.
With the defaults, `python3 -m katydid.model` prints exactly the tables of the run
before these options (exit status 1), and `python3 -m pytest -q tests`
passes with the one strict xfail.

### What the window means for the cells

- No boost of the forms above has a window with the candidate network. The
  two-sided boost mends the start into 50 mA, but no bound, span, release, gain or
  charge bound brings the 5 to 50 mA step within 1 mV of its level inside 60 us,
  and most cases not inside the model's 300 us. The model gives no release error
  either, because it has no window to hold it.
- With the landed network and uv_comp as in the cells, the model decides the
  recovery (ratio 0.048, 0.018 and 0.104 at 1 MHz, 0 at 2 MHz, nominal offsets),
  and agrees with the one 200 us transistor run at tt (0.047). Those runs must
  last 191 to 219 us (30 us before the step, the later of the recovery peak and
  the band entry, and 10 us), 1,222 us for the six, and 173 to 494 CPU minutes at
  0.14 to 0.4 CPU minutes a simulated microsecond.
- So the loop rows, which fix R1·C1 near 82 us, and a load step that decides
  within about 60 us cannot both be had by a current into C1 alone. The cells
  should not change before the plan is revised (the loop's proportional path, or
  the run budget for the recovery) and that revision is reviewed.

## Fast network, VIN/R ramp and two-sided boost

This design was built and run at tt on the schematic (commits f2d688f and 1714121),
then held out of the cells on main, because the converter decks did not all find
their operating point with it (design failures, operating point of the new cells).
The model and the loop calculation hold it, with the network in
tests/cases/type3_fast.spice. It rests on three changes that go together. The ramp's charging current
is exactly VIN/R, so Vp follows k·VIN/(R·C) and spreads with the ramp's own R·C
alone. The Type III network is all rppd with its first zero near 4.9 kHz and
R1·C1 of 6.3 us, so the loop gain and both zeros spread together. A bounded
two-sided transconductance on R2's drop (the boost) winds C1 after a large
error and is held a fixed time after both trips clear.

| part | value at tt | reason |
|---|---|---|
| R1 | 53.1 kohm rppd | integrator with C1 |
| R2 | 276 kohm rppd, inn to wind | mid-band gain 5.2 |
| R3 | 20.4 kohm rppd | pole near 1.6 MHz with C3 |
| C1 | 118 pF, eight cap_cmim units, wind to comp | first zero 4.9 kHz |
| C2 | 0.13 pF | pole above 4 MHz |
| C3 | 4.75 pF | second zero 456 kHz with R1 + R3 |

R3 went from the plan's 7.8 to 20.4 kohm, because the converter's vc ripple at
2 MHz and 50 mA was 17% of Vp. That did not move the ripple (below), and it cost
0.1 degree. The cells of 1714121 were: ramp with a 4/11 rhigh tap of avin forced
across 230 kohm rppd and a 1:1 mirror (FSEL branch 1.05 times), a pedestal from a
VREF/R copy, a held sample of the ramp's peak and a blank output; ea clamped
above that sample; uv_comp with two trips referred to inn; the boost cell; the
driver with a blank input; and the bias block with VREF/R outputs for the ramp
and the boost.

### Loop at the corners and crossings

`python3 -m katydid.loop` now evaluates the locked corners and the five crossings
of benches/crossings.toml (the model's CROSSINGS, from the crossings' block runs
of 2026-12-25 and one bias_start run each). Vp is tt's 1.0515 V scaled by VIN and
by the rppd and cmim factors. The ramp cell as drawn gives 1.040, 0.787 and
1.369 V at tt, slow_cold and fast_hot (ramp bench, schematic, 2026-12-25), within
1.4% of the scaled 1.052, 0.798 and 1.388 V. Its crossings were not run, so the
scaled figures stay in the model.

| amplifier GBW | highest crossover | lowest phase margin |
|---|---|---|
| as measured | 97.4 kHz (slow_cold, 2 MHz, 50 mA) | 46.7 degrees (fast_cold_high, 2 MHz, 5 mA) |
| 20% low | 97.4 kHz | 46.2 degrees (fast_slow_passives, 2 MHz, 50 mA) |

A network with its own poles under 1 MHz did worse in the same calculation. R3 of
34 kohm (pole near 1 MHz) left 46.4 and 45.9 degrees, and C2 of 0.3 to 0.5 pF left
42.5 to 45.1 degrees, so the poles stay above 1 MHz (R40).

### The model's changes

- The switch is held off through the reset pulse (the forced off-time), so the
  duty is (1 - fs·t_reset) times the ramp's fraction and never reaches 1.
- The amplifier's clamp sits 0.1 V above the ramp's peak at every corner.
- uv_comp has 3 mV of hysteresis on both trips.
- The boost keeps the side of the last trip and stays on for a hold after both
  trips clear (`Boost.hold`). A release on the error itself needs about 1 mV of
  precision, which the untrimmed offsets break.
- uv_comp's push scales with the corner's VREF/R current and ov_comp's sink with
  the bias block's current (below).
- The model's corners carry the bias block's current (bias_start, 2026-12-25).

### Why the model missed the transistors at fast_hot and 2 MHz

With the earlier cells the model gave 31.5 mV of undershoot at fast_hot and
2 MHz where the transistors gave 18.3 mV (R42). A hand rerun of that load step
(schematic, 2026-12-25, vc, comp and the coil node saved) showed vc lifted by
0.37 V whenever uv_comp pushed, 3.7 uA through Riso, where the model took 2.5 uA.
The push was a copy of the beta multiplier's current, which bias_start puts at
11.0, 8.3 and 16.2 uA at tt, slow_cold and fast_hot against its nominal 10 uA.
With the push scaled by that current, the earlier model gives 18.9 to 19.3 mV
at the six points against 18.3 to 23.0 mV on the transistors, within 18% where
it was 72% off. In the held-out design the push mirrors uv_comp's VREF/R current,
2.5 uA at tt spread with rppd alone, and the model scales it so. With the push from the
beta multiplier (2.25 to 4.2 uA over the corners, uv_trip bench) the model's
worst ratio over the corners and crossings rose to 0.23 to 0.32 at 2 MHz and the
hot corners (7 to 10 uA/V held 50 us), against 0.15 to 0.22 with the push from
VREF/R.

### Boost window

`python3 -m katydid.model` scans the boost's bound, span and hold over the locked
corners and the crossings, both clocks, the amplifier and trip offsets opposed at
3 sigma and a sensed-drop offset of plus and minus 2.2 mV, 64 load steps and 32
starts a point. The window asks for the output back within 1 mV 100 us after the
step with a recovery ratio of at most 0.2, and a start into 50 mA within 120 us
under 1.28 V (model, 2026-12-25).

| bound over span | gm | hold 15 us | hold 30 us | hold 50 and 80 us |
|---|---|---|---|---|
| 1.4 uA over 200 mV | 7.0 uA/V | 142.8 us, 0.043 | 111.8 us, 0.146 | 109.8 us, 0.146 |
| 1.7 uA over 250 mV | 6.8 uA/V | 145.0 us, 0.039 | 114.0 us, 0.142 | 109.2 us, 0.142 |
| 2.0 uA over 250 mV | 8.0 uA/V | 139.3 us, 0.130 | 103.6 us, 0.180 | 102.0 us, 0.180 |
| 1.7 uA over 200 mV | 8.5 uA/V | 134.1 us, 0.069 | 100.0 us, 0.187 | 102.2 us, 0.187 |
| 2.0 uA over 200 mV | 10.0 uA/V | 128.0 us, 0.123 | 98.7 us, 0.218 | 98.7 us, 0.218 |

Each cell gives the worst band entry and the worst ratio. The worst starts take
97 to 103 us and peak at 1.260 to 1.268 V. So the window of the plan's aims is a
point, 8.5 uA/V held 30 us, and its worst cases lie at the crossings
(fast_cold_high and slow_fast_passives). Against the locked limit (ratio 0.30)
every point with a hold of 30 us or more holds, and the hold then only moves the
band entry by a few us. A hold of 15 us always leaves a tail. The model's boost
is 1.7 uA over 200 mV held 50 us. With it the transistor runs after the step
must last 99 to 114 us at the locked corners and 84 to 123 us at the crossings
(slowest offset case plus 20%), so the load-step decks run 115 us after a step
at 30 us. At the locked corners with nominal offsets the model gives undershoots
of 18.4 to 19.7 mV, ratios of 0 to 0.134, recovery peaks by 84 us and starts of
76 to 97 us under 1.259 V.

The cell (boost bench, schematic, 2026-12-25) gives 8.04, 8.33 and 7.40 uA/V
and bounds of 1.56, 1.44 and 1.66 uA at tt, slow_cold and fast_hot, 7.86 to
8.21 uA/V over 30 samples, and holds of 49.6, 57.6 and 42.4 us (45.8 to 53.5 us
over 30 samples). Its sensed-drop offset is larger than the model's: sigma 2.1 to
2.2 mV, 6.6 mV at 3 sigma against the 2.2 mV in the window. The window was not
rerun with the cell's own figures.

Turning the source side off while the switch gives no pulse changed no figure of
the window (1.5, 1.7 and 2.0 uA over 200 mV held 50 us), so the cell sources
whenever its upper trip has fired.

### Transistors at tt against the model

Converter runs at tt with the cells of f2d688f (R3 of 20.4 kohm, the refitted
preset), but with the boost's bias still from the beta multiplier, schematic,
2026-12-25, by `signoff sim`:

| figure | transistors | model |
|---|---|---|
| regulation error of the settled output (from the preset), 5 / 50 mA at 1 MHz | 0.081 / 0.179 % | |
| regulation error of the settled output (from the preset), 5 / 50 mA at 2 MHz | 0.050 / 0.056 % | |
| vc ripple over Vp, 5 / 50 mA at 1 MHz | 0.061 / 0.131 | |
| vc ripple over Vp, 5 / 50 mA at 2 MHz | 0.075 / 0.168 | |
| start into 50 mA: settle, peak | 69.0 us, 1.231 V | 84.4 to 84.6 us, 1.250 V |
| start: largest coil current | 1.36 A | |
| load step at 1 MHz: undershoot | 24.4 mV | 19.0 mV |

The load step above ran with its step 10 us after the preset. Its window before
the step had not settled (FB 2.4 mV above its level at 5 mA and falling), so the
recovery was undecided although FB was back at 1.2000 V 60 us after the step and
within 1 mV of it from about 55 us on, with a rise of about 1.5 mV. The decks now
put the step at 30 us. The start settles sooner on transistors than in the model
because the model's FB rises with SS from 0 V, while the transistors' FB is
carried to about 0.2 V in the first 10 us at the duty the clamp allows.

The start's figures are from the partial CI run of 1714121 (clean clone, empty
HOME, 2026-12-25), which also gave 81.6 and 59.9 us, 1.228 and 1.230 V, and coil
peaks of 0.47 and 1.11 A at slow_cold and fast_hot. The same run's line steps at 5 mA, where
the operating point converged, moved the output by 0.32 mV at tt and 0.47 mV at
fast_hot, against 7.1 and 5.9 mV with the cells on main, because the ramp's
height now follows VIN exactly and its valley does not. The vc ripple misses its
tenth at 50 mA. At 2 MHz it stayed at 0.168 with R3 raised from 7.8 to
20.4 kohm, so it does not come through the network's own gain at the clock. The
coil peak misses the 0.5 A rating: with FB below the amplifier's input range in
the first 10 us the duty runs near 0.35 at the clamp, which still ramps the coil
up from a negative output. The rows vc_ripple, startup_coil_peak and
switch_stress (4.26 V at tt) came with those cells and are held out with them.

## Design failures

### Error amplifier

- **Soft-start input left on in steady state.** The clamp holds ss near
  fb + 0.15 V. The two non-inverting devices share the tail, and at 13 uA a device
  the wide pair runs in weak inversion, so the ss device still carries a few
  percent of the current 150 mV above inp. The output regulated 8 mV low (0.66%)
  at tt, while ea_offset alone gave 0.014%. The fix is in the soft-start section.

### Overvoltage comparator

- **Width ratio.** The plan's ratio of 5.4 assumed a slope factor near 1.3. The
  sg13_hv pair in weak inversion shows a larger slope factor near 1.6, and ln(5.4)
  against ln(4.2) would have put every trip about 17% further above VREF, which
  takes fast_hot over 1.28 V. A ratio of 4.2 (336 um against 80 um, 4 um long) centres it
  at 1.259 V at tt, with 1.250 V at slow_cold and 1.274 V at fast_hot (ov_trip,
  schematic, sign-off run).

### Bias and sequencing

- **Driver enabled before the loop had bias.** The first bias cell raised the
  internal enable together with the beta multiplier. A re-enable at no load with
  the output at 1.2 V could then meet an unbiased PWM comparator. The enable now
  waits for a bias-good signal (the multiplier's own copy held against 60% of the
  VREF/R current) followed by an rppd and cap_cmim delay of about 2 us. The
  reenable bench covers it.

### Ramp

- **Soft valley.** The first valley source was not stiff against the hard
  reset, so the valley moved with the charging current and with FSEL. The
  capacitor is now reset hard to vss, and the valley is a pedestal: an rppd of
  45 kohm between the capacitor and the ramp node carries the 1 MHz charging
  current, so the ramp starts at I·R above ground. The Vp ratio between the clocks
  is now 0.983 to 0.993 (ramp, schematic, three corners).

### Soft-start clamp

- **Output 8 mV low.** The first clamp held ss at fb + 0.15 V. The amplifier's
  soft-start device shares the tail with the reference device, and 150 mV above
  inp it still conducts. A hand run of the ea_offset deck at tt (schematic) with
  inss at 1.356 V gave -5.2 mV, against -0.17 mV with inss at 1.5 V, and the
  converter regulated at 1.190 to 1.192 V at tt (regulation, schematic). The
  level-shift follower now carries 1.5 uA instead of 0.5 uA through the same
  150 kohm, and the clamp sits 376 mV above fb at tt (softstart bench,
  schematic). The own row softstart_clamp holds it between 280 and 500 mV.
- **Clamp lets go at slow_cold.** With fb at 1.2 V, 3.0 V and -40 C, the fb
  follower's source-gate drop plus the new 225 mV leaves the 1.5 uA source without
  headroom, and ss rose to 2.29 V (clamp_offset_mv 1089 mV in the sign-off run).
  At fb 0 V the clamp still holds at 351 mV, so a collapsed output restarts
  softly. Regulation is not affected, because a high ss only leaves the soft-start
  device further off.
- **Second attempt.** Both followers removed: one pmos pair (20/2 um,
  4 uA tail) compares ss with fb directly, and a 170 kohm rppd (0.5/265 um) in
  the fb side's source sets the offset as a VREF/R current times a resistor
  matched to the reference resistor, with 2 uA held back from the fb side. The
  stack is then one source-gate drop above ss instead of two. Hand runs of the
  softstart deck (schematic) gave clamp_offset_mv 393 / 400 / 387 mV at tt /
  slow_cold / fast_hot and 384 to 402 mV at the five crossings (`signoff sim`
  with benches/crossings.toml), and 436 to 517 mV with fb at 0 V. A first cut
  with 330 um of resistor gave 479 / 488 / 471 mV: the hand estimate took 517
  ohm per um of 0.5 um wide rppd, and the runs imply about 630. In a whole CI
  run, though, the converter with this clamp stopped with 'timestep too small'
  in two runs of rows that are met: regulation at fast_hot, 2 MHz, 50 mA at
  23.9 us, and the load step at slow_cold, 2 MHz, at 26.9 us. In those runs ss
  sits within 30 mV of where the first clamp holds it (393 against 376 mV at tt,
  387 against 415 mV at fast_hot), which leaves the soft-start device off either
  way; the small change of the circuit moved the simulator's stops (converter
  simulation, below). The first clamp stayed in cells/softstart.spice until
  the converter runs no longer stopped.
- **Second attempt, in.** With every converter deck under backward Euler, the
  second clamp is now the cell. In the first whole CI run with it (2026-12-23,
  schematic) softstart_clamp gave 393 / 400 / 387 mV at tt / slow_cold /
  fast_hot, and no converter run stopped.

### Load step

- **Recovery reported as zero.** The first measurement took the recovery
  overshoot as the largest rise above the level before the step, after the
  minimum. In every load-step run the output never came back to that level
  within the 50 us after the step, so it printed 0 and the row passed. The
  waveforms show the output 10 to 20 mV low with uv_comp switching on and off at
  its trip, while the integrator (first zero 8 kHz) slowly catches up. The
  measurement now leaves the recovery out when the output has not returned, and
  the row stands in signoff/pending. It needs a longer run or a faster
  integrator, which the loop model should size.
- **Recovery decided at the end of the run.** Waiting for the output to return
  to its level leaves a run that ends about 1 mV low undecided, never sees an
  overshoot that peaks after the output has entered the band, and would give a
  negative ratio for a tail that ends low. The recovery is now decided when the
  mean of fb over the last 2 us lies within 1 mV of its level before the step and
  the run has passed the time at which the model puts the recovery peak
  (`--recovery-peak`). The overshoot is the largest rise above that level after
  the minimum, or 0, and the post script also prints the time of that peak and
  the last entry of fb's 2 us mean into the 1 mV band. Both the undershoot and the
  overshoot are read from the raw samples, ripple included. The landed runs end
  20 us after the step, about 15 mV low, so they stay undecided.
- **The plan's integrator boost has no window.** The plan meant a bounded
  current drawn from the node between R2 and C1, enabled by uv_comp's trip, to
  wind the slow integrator of the candidate network through the load step and
  the start. In the averaged model (averaged model in time, boost window) no
  current from 0.3 to 3 uA starts into 50 mA cleanly or clears the step's tail
  in 60 us, and neither do the two-sided, linear or charge-bounded variants.
  Cause: the boost winds C1 while the DCM plant is still recharging the output,
  so the integrator overshoots its final charge; and at start-up the output runs
  about 1 V ahead of the soft-start, so uv_comp never trips and a boost that only
  draws never acts. Fix: none found inside the plan. The cells keep the landed
  network, and the choice between the loop's proportional path and a longer
  recovery run goes back to the plan before any cell changes.

### Slower loop and the preset

Three changes for the corners were built on the schematic on 2026-12-24 and are
not in the cells yet: the candidate network above, a ramp whose pedestal is a
VREF/R copy through a 90 kohm rppd (valley shift from 3.0 to 3.6 V of 5.2, 4.7
and 6.4 mV at tt, slow_cold and fast_hot against 160 mV before), and a soft-start
held at fb while disabled as long as fb is above about one nmos threshold
(reenable_load, EN low for 1 us under 50 mA, 1.63, 1.85 and 1.67 % with the
candidate network). Every figure in this entry comes from `signoff sim` runs of
the schematic on 2026-12-24, with the changed cells in a working copy. Together
the three changes make the preset-based benches drift.

- **Drift.** With all three, regulation at tt, 1 MHz, 5 mA drifted by 1.21 mV
  across its window (1 mV allowed), and fb was still rising at 1.206 V at 40 us.
  The candidate network alone, with the landed ramp, drifted by at most 0.41 mV
  at tt. The slow integrator (R1·C1 82 us, first zero 1.5 kHz) corrects an error
  of the preset's vc with a time constant near 100 us, where the landed network
  took about 7 us, so the preset must now be right to a few mV.
- **Cause in the ramp.** Runs of 14 us from the preset at the three corners
  (`signoff sim`, schematic, regulation deck shortened) gave fb slopes that
  mean the switch stays on 9 to 25 ns longer than the preset intends: 20 and 25 ns
  at 1 MHz and 5 mA (tt, slow_cold), 9 to 10.5 ns at 1 MHz and 50 mA, 11 ns at
  2 MHz and 5 mA (tt). The new ramp node reaches its lowest point 63 ns after the
  clock edge (tt), because it follows the capacitor through the pedestal
  resistor, while the preset's linear ramp starts from the valley at the end of
  the 25 ns reset.
- **Fix, not yet done.** The preset must read vc from the ramp's own waveform at
  the instant the switch must turn off, rather than from a linear ramp, and the
  pedestal node must settle inside the reset pulse. Each of the three changes then
  needs its converter runs at every corner before it enters the cells.

### Converter simulation

- **Timestep too small.** With ngspice's default settings, three of the four
  regulation runs at tt stopped with 'timestep too small'. The node named was
  always one that carries a large capacitor or the diode (pvin, avin, lx, or the
  Schottky instance). The runs stopped at events: the ramp reset after the clock
  edge, the switch turning on, and the PWM comparator turning it off.
- The simulator alone was varied first, on the four regulation cases for 15 to
  100 us. Gear integration, xmu, rshunt, gmin, abstol, vntol, itl4, pivrel,
  pivtol, KLU, chgtol and trtol each moved the stop but none removed it.
  `reltol=1e-4` stopped least often. A copy of the kit's hv models outside the
  repository, with impact ionisation, GIDL and gate current switched off, stopped
  at the same time point, so those branches of the model are not the trigger.
- The power stage alone (driver, switch and board, with a pulse source in place
  of the comparator) stopped at its first turn-on. It ran 100 us at both clocks
  and both loads once the switch was drawn with 250 fingers of 40 um instead of
  1000 fingers of 10 um, with trapezoidal and with gear integration. The power
  stage with 30 ns input edges still stopped at 41 us in one of four cases, and
  the whole converter with 250 fingers stopped in two of four cases. In those
  runs the last accepted points show the PWM comparator's output chain switching
  inside one 2 to 5 ns step, after which no smaller step converged, and trapezoidal
  integration left a point-to-point oscillation on the small logic nodes.
- The switch now has 250 fingers, and every converter deck limits the step to
  1 ns (the fourth argument of tran). With that, all twelve regulation runs and
  all six load steps finish, but runs of line_step, no_load and startup still
  stop (see signoff/pending for each). The step limit of 2 ns stopped in four of
  four cases.
- The cause is not closed. The power stage alone at 3.6 V still stops with 250
  fingers and a 1 ns step. Its last accepted points show the internal source,
  drain and bulk nodes of the driver's PSP devices (the models carry small
  series and bulk resistances) swinging by up to 0.3 V from one step to the next,
  the point-to-point oscillation of trapezoidal integration on stiff nodes. Gear
  integration runs that power stage and one of the stopped line steps through,
  but with a 1 ns step it stops a regulation run at tt at 5.7 us, where the
  Schottky diode's convergence test fails. Gear with `reltol=1e-4` ran the four
  regulation cases at tt, at twice the CPU time. The next step is to run every
  converter bench with gear and `reltol=1e-4` once, and to find which of the
  driver's internal nodes needs a physical capacitance or a slower edge.
- Hand runs of three decks that had stopped in the sign-off run, with gear,
  `reltol=1e-4`, a 5 ns step limit and the second soft-start clamp (schematic, tt):
  line_step at 5 mA ran its 60 us through (7.95 mV), and no_load at 1 MHz ran
  its 140 us through (peak 1.260 V). One trial with xmu=0.4 under trapezoidal
  integration stopped no_load earlier, at 16.4 us.
- A whole CI run with gear in every converter deck (and the second soft-start
  clamp) then stopped two regulation
  runs at tt, at 50 mA and both clocks, near 45 us ('trouble with node pvin' and
  with the Schottky instance), runs that trapezoidal integration with a 1 ns step
  runs through. So the integration is now chosen per deck: line_step, no_load,
  startup, vin_ramp and clock_late include benches/gear.inc (gear,
  `reltol=1e-4`, 5 ns), and regulation, load_step, iq, efficiency and reenable
  keep trapezoidal integration with 1 ns. Three regulation cases finished under
  both (gear in the stopped CI run, trapezoidal in the sign-off run, which still
  had the follower clamp): the error was 0.064 against 0.073 % at tt, 1 MHz,
  5 mA; 1.118 against 1.124 % at slow_cold, 1 MHz, 50 mA; and 1.384 against
  1.387 % at fast_hot, 1 MHz, 5 mA.
- Neither method is a cure, and the cause in the circuit is still open. A run
  that stops only through a numerical oscillation may stop on one machine and
  finish on another, and a row listed as pending for such a stop fails sign-off
  when nothing fails under it.
- Hand runs on 2026-12-23 (schematic, tt, the line_step decks at 5 and 50 mA
  and the startup deck at slow_cold, which stop under trapezoidal integration with
  a 1 ns step at 30.7, 58.7 and 55.7 us) tried the simulator once more:
  - `itl4=100` (Newton iterations a time point) left all three stops at the
    same time points, to the printed digit.
  - The same 50 mA deck with `itl4=100` and the print step of tran set to 1 ns
    instead of 5 ns ran its 60 us through (10.5 mV). The print step changes only
    the first step, so the whole trajectory moved.
  - `chgtol=1e-17` ran the 50 mA deck through and stopped the 5 mA deck at
    56.3 us; `trtol=1` ran the 5 mA deck through and stopped the 50 mA deck at
    43.4 us. Both cost 1.5 to 2 times the CPU time.
  - Gear with `reltol=1e-4` and `itl4=100` still stopped the 50 mA deck at
    21.4 us; gear with the default reltol and `itl4=100` stopped it at 15.2 us.
  - Backward Euler (`maxord=1`) took about 2800 points a microsecond instead of
    1100, four times the CPU time, which the CI cannot carry for every run, and
    was not run to the end.
  A stop that a change of the first step moves is a chaotic outcome, not a
  property of the circuit, so no setting here is counted as a fix.
- What the last points before a stop show. In the trapezoidal stop of the 5 mA
  line step (every node saved up to the stop) the comparator's output buffers,
  the driver's enable gate and the four tapered stages all switch inside one
  0.29 ns step: b2 falls from 3.6 to 0.36 V, pwm rises from 0 to 3.35 V and the
  driver stages s1, s2 and s3 move by 1 to 2.5 V, each in the same step. The
  next points overshoot the rails (pwm 3.73 V on a 3.6 V supply, the driver's
  gate node -0.2 V), and the ramp's reset gate alternates by 0.07 V from step to
  step, the undamped mode of trapezoidal integration on a node with almost no
  capacitance. After that no smaller step converged. In the gear stop of the
  50 mA line step (during the 1 us edge of VIN) the last accepted points are
  smooth: the comparator has just begun to move (its side node from 1.53 to
  1.13 V over 15 ns) and nothing else changes fast. The logic nodes inside
  pwm_comp, driver and ramp carried only their gate and junction capacitance,
  because the estimated wire loads then sat on the long nets alone. Every net now
  carries its wire load (below), and backward Euler runs every deck through.
- The whole sign-off run of 2026-12-23 (schematic) with the per-deck choice:
  the trapezoidal decks gave the same figures as before to the printed digit,
  and of the 21 runs under gear two stopped, line_step at tt, 50 mA, at 21.4 us
  and no_load at tt, 1 MHz, at 66.7 us. Every startup, clock_late and vin_ramp
  run finished and met its row (startup settles in 56 to 116 us and peaks at
  1.220 to 1.244 V; clock_late peaks at 1.249 to 1.279 V; vin_ramp at 1.250 to
  1.260 V). vin_ramp costs 44 to 64 CPU minutes a run under gear with a 5 ns
  step, and as the project's own row it runs last.
- **Fault patch out of date.** The same run ended in SIGNOFF FAIL because the
  planted fault fsel_disconnected no longer applied: the ramp cell's FSEL switch
  line had gained its size comment after the patch was written, so the patch's
  context no longer matched, and the fault check ended in an error. The
  project's previous CI run, on a commit that already held that comment, also
  failed; this is the likely cause, though its log showed only the pending list
  and not the sign-off's lines. The patch was
  rebased on the cell as it stands, tests/test_faults.py now applies every
  fault patch to a copy of the cells in pytest, and the Makefile prints the
  pending list before the sign-off, so that a CI log ends with the sign-off's
  own lines and verdict.
- In the sign-off run the benches no_load, clock_late, bias_start and switch
  reached their operating point only through ngspice's transient fallback. The
  enable and bias nodes start from a state that the fallback settles, so their
  first microseconds deserve a look before a figure there is trusted.
- **One setting for every converter deck.** Every converter deck now includes
  benches/simulator.inc, which holds backward Euler (`method=gear maxord=1`) and
  nothing else, and takes the first step of tran from the configuration's
  first_step (20 ns, which is also the largest step). The per-deck choice of
  trapezoidal and gear integration, and the 1 and 5 ns step limits, are gone.
  Backward Euler is the one setting under which no converter run had stopped in
  the trials above and in the tool notes. Its first-order error estimate cuts the
  step at every switching event, which costs CPU time but leaves no undamped
  mode for the logic nodes to ring in. The hand runs of the decks at their new
  lengths (`signoff sim`, schematic, 2026-12-23) all finished: 12 regulation
  runs, 2 load steps and 2 line steps at tt, no_load at 1 MHz, startup,
  clock_late and reenable at the three corners, and iq and efficiency at tt.
  They took 0.07 to 0.32 CPU minutes a simulated microsecond, the most for
  regulation at slow_cold and 2 MHz and the least where the switch idles. In the
  whole CI run of 2026-12-23 (commit 59be465) all 42 converter runs finished at
  the three corners, and a no_load run at 2 MHz and slow_cold took 30.6 CPU
  minutes, the most of any. The second whole CI run (commit 19222ea) finished
  them all again with the same figures. The robustness run of 2026-12-23 (first
  step 15 ns instead of 20 ns, commit 19222ea, doc/robustness.md) finished all
  42 and the 3 VIN ramp runs, and every pair of figures agreed within its
  tolerance. The line step at 5 mA and slow_cold took at least 31.7 CPU minutes
  under it (read from `ps` while it ran), against at most 28.6 for a line step
  in the CI run of commit 59be465, inside its 57 minute limit.
- The cause in the circuit stays open. No attempt was made on the power stage
  alone in this step, because a cure found there counts only once every
  converter run holds it, which costs a whole sign-off run.

### Cost of a converter run

Two levers went into every converter deck on 2026-12-24. KLU (`.option klu` in
benches/simulator.inc) factors the converter's matrix with far less fill-in than
Sparse 1.3 at slow_cold. A 1 A DC current source across the board coil's
inductance (benches/board.inc) offsets the coil's flux, so ngspice's truncation
test no longer follows the tens of uA of DCM ringing at 1 ns steps between
switching events. The board's voltages and currents are unchanged, because the
source and the offset flux circulate inside the coil.

We measured both on the regulation deck (schematic, 2026-12-24). The
`signoff sim` runs shared the machine with other runs, so their CPU times are
within about 10%. The hand runs of 15 us with `rusage all` ran four at a time.

| case | run | landed | flux offset | KLU | both |
|---|---|---|---|---|---|
| slow_cold, 2 MHz, 50 mA | `signoff sim`, 40 us | 13.8 min | | | 7.5 min |
| slow_cold, 2 MHz, 5 mA | `signoff sim`, 40 us | 16.3 min | | | 9.2 min |
| tt, 2 MHz, 5 mA | by hand, 15 us | 190 s | 190 s | 179 s | 174 s |
| tt, 1 MHz, 5 mA | by hand, 15 us | 116 s | 92 s | | |

- KLU halves the slow_cold runs and gives about 6% at tt. The flux offset cuts
  the accepted time points at 1 MHz and 5 mA from 27,383 to 21,030 (20% of the
  CPU) and gives little at 2 MHz, where the coil has almost no quiet time.
- The regulation error moved by at most 0.007 percentage points (0.08 mV) in
  these cases (0.0173 against 0.0243 % at tt, 2 MHz, 5 mA).
- Both count only if every converter deck at every corner finishes under both
  first steps with its figures within the robustness tolerance (doc/robustness.md).
  They do: in the robustness run of 2026-12-24 (commit 2f93a34, which was not kept: README, results;
  schematic, the 20 ns runs being those of the whole CI run) all 45 converter runs finished
  under 20 ns and 15 ns, and all 52 pairs agree, the largest moves being
  efficiency (0.51 percentage points) and load_step_undershoot at slow_cold and
  1 MHz (0.39 mV). The robustness run of 2026-12-25 (commit 5fed15d, whose
  circuits and decks are those of de01cac) gave the same figures to the printed
  digits. The whole CI run took 44 minutes and 329 CPU minutes, against 69
  minutes and about 520 before (README, run time). The CI run of commit de01cac
  on 2026-12-25 gave the same figures in 64.5 minutes and 483 CPU minutes, 1.35
  to 1.64 times the CPU of each bench's runs on 2026-12-24; the machine's speed
  was not measured.
- **Large-signal peaks moved.** With the levers, start-up at tt peaks at
  1.2357 V at 94 us and settles in 64.7 us, where the landed decks gave 1.2391 V
  and 100.7 us (whole CI runs of commits 59be465 and 2f93a34, schematic). KLU
  alone moved the peak to 1.2368 V and the settle time to 95.8 us (`signoff sim`,
  2026-12-24). The peak lies within 0.2 to 3 mV of the band's top at 1.236 V, so
  the settle time is the first entry into the band when the peak stays under it
  and the last exit after the peak when it does not. The other peaks of a start
  moved too: startup_peak at slow_cold by 2.1 mV (1.2440 to 1.2419 V, settle
  115.8 to 114.8 us), no_load at slow_cold and 1 MHz by 2.1 mV (1.2489 to
  1.2510 V) and clock_late_peak at slow_cold by 0.9 mV. A change of the first
  step moved these figures by 0.3 mV or less in the robustness runs of commits
  19222ea and 2f93a34 (doc/robustness.md holds the rerun of 2026-12-25, with
  2f93a34's figures), so 2 to 3 mV is the numerical spread of a start's peak under a change of
  solver. Every figure of a steady window or a step moved by 0.34 mV or less
  (load_step_undershoot at slow_cold and 1 MHz, 21.97 to 22.31 mV; regulation by
  at most 0.008 percentage points), and efficiency from 75.40 to 75.30 %. uv_push_us,
  which no row judges, moved by up to 1.5 us (5.6 against 7.1 us at tt and 1 MHz,
  7.2 against 5.7 us at fast_hot and 1 MHz): it sums the moments in the 20 us
  after the step in which uv_comp pushes while it switches on and off at its
  trip, and so follows each switching of a comparator at its threshold.

### Preset state

- **Preset from the typical ramp.** preset.inc set vc from a 1.0 V ramp on a
  0.45 V valley at every corner, while the ramp's valley and height follow the
  corner (Vp 0.71 V at slow_cold and 1.45 V at fast_hot, 2 MHz). The start's
  duty was then off by up to a third, and the output settled from the preset for
  the whole run, so the windows read that settling. Now each deck that starts
  regulating first runs 2.25 us, measures the valley and peak of its own ramp
  over the second microsecond, and restarts from a vc set on that ramp
  (`alterparam` and `reset`). ss starts at 1.6 V, well above fb, because the
  clamp holds it 0.39 V above fb at tt and the amplifier's soft-start input must
  be off from the start.
- **On-time offset.** With the ramp alone, the settled vc of the first regulation
  runs (hand runs, schematic, 40 us) lay up to 13 mV below the start in
  discontinuous conduction, and 29 to 53 mV below it at 2 MHz and 50 mA, where the
  output rose by 8 to 14 mV and still drifted by 1.1 to 2.1 mV across the window.
  Read as time on each corner's ramp, the offsets were about 5 ns in
  discontinuous conduction and 17 ns at 2 MHz and 50 mA, and preset.inc now takes
  them off. With that, the 2 MHz, 50 mA runs drift by 0.06, 0.19 and 0.49 mV at
  tt, slow_cold and fast_hot across their window from 30 to 40 us.
- **Drift check.** A window that must be steady (regulation, the level before a
  load or line step, iq and efficiency) fails when the mean of fb over its last
  2 us differs from that over its first 2 us by more than 1 mV, scaled to the
  whole window. 2 us holds whole periods at both clocks, so the ripple cancels.
- **Line step read too early.** In the first whole CI run with these presets
  (2026-12-23, schematic), the line step at fast_hot, 2 MHz and 50 mA drifted
  by 1.67 mV across its window from 20 to 30 us, and the run failed its row,
  while the other five line steps drifted by 0.01 to 0.56 mV. The deck starts at
  3.3 V at every corner, so its fast_hot start differs from the regulation
  deck's at 3.6 V. With the step at 40 us that run still drifted by 0.85 mV
  across its window from 30 to 40 us (hand run, `signoff sim`), with fb 6.5 mV
  high 8 us into the run, so vc started about 25 mV high there. The step now
  comes at 50 us, after a window from 40 to 50 us.

### Run lengths

Each converter run is cut to what its row needs. The start-up cases were read
from the hand runs' waveforms at the three corners.

| bench | run | why |
|---|---|---|
| regulation | 2.25 us preset, 40 us | window 30 to 40 us, where the start has settled to within 0.5 mV |
| load_step | 2.25 us preset, 50 us | step at 30 us; the undershoot comes within 15 us, while uv_comp holds the output 15 to 20 mV low |
| line_step | 2.25 us preset, 80 us | step at 50 us, window 40 to 50 us; the output's lowest point comes 20 to 25 us after the step |
| no_load | 125 us | EN at 1 us; the peak comes at 87 to 93 us at 1 MHz and 102 to 107 us at 2 MHz, after which ov_comp holds vc down or the output decays |
| startup | 140 us | EN at 1 us; the last exit from the band is at 116.8 us at slow_cold, and the output then falls steadily to 1.2 V |
| iq, efficiency | 2.25 us preset, 40 us | window 30 to 40 us |
| clock_late | 160 us | clock 100 us after EN; ss waits at its clamp, and the peak comes 31 to 42 us after the clock |
| reenable | 2.25 us preset, 130 us | EN low from 3 to 23 us; ss meets fb 85 to 105 us into the run |
| vin_ramp | 400 us, outside CI | VIN to the supply in 300 us; UVLO releases at 225 to 270 us and soft-start follows |

In the first whole CI run the no_load run at 2 MHz and slow_cold stopped at its
30 minute limit, which had been set from the 1 MHz runs alone. At 2 MHz the
converter keeps switching near the trip after the peak, and that run costs about
30 CPU minutes. Every bench's limit is now twice its costliest run in a whole CI
run.

The load step's recovery needs far more than 20 us after the step (it is
undecided, and listed), and the loop re-size will set that run.

### Wire loads

- Every net of every cell now carries an estimated wire load, with its length
  and layer beside it, and the top level carries one on every pin and bias line.
  Most local nets get 1 to 3 fF, lines that cross a block 5 to 15 fF, and the
  driver's stages 5 to 20 fF by their size. The block benches at tt moved by
  under 2%, except the beta multiplier's start, 0.027 to 0.031 us (bias_start,
  schematic, hand runs of `signoff sim`), mostly from 15 fF on nbias and 12 fF
  on enb. The one-shot's reset pulse grew from 25.5 to 25.9 ns.

### VIN/R ramp and its peak replica

- Resetting the ramp onto its 90 kohm pedestal node made the node jump about
  0.6 V, because the ramp node's own 0.15 pF dumps its charge there. A 6 pF
  capacitor on the pedestal node and narrower devices on the ramp cut the jump to
  about 25 mV.
- The first cut drew 67 uA at 2 MHz, about 13 pC a cycle in the one-shot's RC
  delay and in inverters with slow inputs. Three times the resistance with a third
  of the capacitance and long-channel first inverters brought it to 50.8 uA.
- The peak sample rose with the pedestal node at the reset. The transfer now runs
  before the reset switch closes, in a window of about 3 ns set by four slow
  stages, where 0.7 ns had left the transfer incomplete.
- With the clamp pair's wells on its tail, the off device's gate coupled the peak
  replica to a node that follows the amplifier's output and lifted it by 40 mV.
  The wells now sit on avin, and the replica moves 5 mV per volt of output.
- The held replica has no DC path while enabled, so the converter decks that
  start from the preset found no operating point and fell back to a transient one
  that ignores .ic, with FB at 0.18 V instead of 1.2 V. The preset now sets the
  replica at the ramp's measured peak, and inn and wind at FB (no current flows
  in R1 and R2 once settled). With the replica alone the operating point converged
  at the default ramp figures and failed at the measured ones.
- The ramp bench stopped at its first step at slow_cold under Sparse, with the PWM
  comparator as its load. The ramp and amp_clamp benches use KLU.

### Boost and uv_comp

- The boost's trip NOR had a parallel pmos, so with the upper trip asserted its
  pull-up and pull-down fought and the cell drew 368 uA. It is a NOR with the two
  pmos in series.
- The source side's cascode had its gate on the mirror diode, which pushed the
  pair out of saturation at 400 mV of drop and cut the bound. A wide
  diode-connected pmos into wind replaced it.
- Switching the pair's tails off left its sources floating, and their drift put
  nA into wind and inn through the gate capacitance. The pair runs all the time
  and only the output paths switch, at 1.5 uA.
- With its bias from the beta multiplier the bound spread from 1.27 to 2.26 uA and
  failed at fast_hot. The bias block's ib_boost is now a VREF/R copy.
- With EN low at the operating point the hold capacitor and the hold comparator's
  output floated, and at fast_hot the boost came up enabled and drew up to 40 uA
  from wind while the bias started. Leakage pull-downs on both fixed it.
- uv_comp's two followers had the same W/L at different lengths, so their Vsg
  differed and the trips moved to 24 and 11 mV. Both use one geometry.
- The followers' output pole set 263 to 268 ns of delay at 20 mV of overdrive.
  Wider followers, a 320 um2 pair and a 3.5 uA tail brought it to 191 ns at tt
  and 221 ns at fast_hot.
- One uv_trip mismatch sample stopped under second-order gear. The uv_trip and
  boost benches integrate with backward Euler.

### Soft-start held at FB

A soft-start that holds ss at FB through a pmos while disabled (its well on FB,
its gate on en) with a long nmos grounding ss below one threshold met its block
figures at every corner (hold error -3.9 to -5.6 mV, ramp and clamp unchanged).
A series switch cut the charging current while en was low, because the bias
block's currents run for 1.8 to 2.6 us before enable rises and would otherwise
lift ss by about 0.25 V. In the converter's decks that start with EN low, the
operating point then failed outright at slow_cold, where the landed cell also
needs the transient operating point; with a pull-up on the switch's idle node it
converged at slow_cold and failed at tt. The cell was held back and the
soft-start is still grounded while disabled (signoff/pending, softstart_prebias).

### Operating point of the new cells

With the new cells, the converter decks that start from the preset fell back to
ngspice's transient operating point whenever the operating point failed, and that
fallback ignores .ic: FB started at 0.09 to 0.13 V instead of 1.2 V and the steady
windows drifted by 167 to 203 mV (partial CI run of 1714121: line_step at tt,
50 mA and at slow_cold, 5 and 50 mA, and the preset runs of load_step at tt, 1 MHz and
at slow_cold, and of regulation at tt, 1 MHz, 5 mA). The decks that start
disabled had the same fallback, and a start-up at tt with FB left near 0 V
stopped at 3.15 us when the Schottky began to conduct under the 50 mA load.
Found so far, with short operating-point decks at the three corners:
- The held peak replica and wind have no DC path while enabled. Setting them
  (and inn) in the preset's .ic made the tt regulation cases converge.
- With the bias currents off, the ramp's VIN/R loop and ramp node float. Three
  small devices that turn the mirror and follower off and hold the ramp at its
  top while disabled made the disabled decks converge at tt and fast_hot (FB at
  -0.39 V, the real state), but the preset's operating point at 2 MHz and 50 mA
  then failed at tt, and an .ic on the loop's forced node mended tt and fast_hot
  but not slow_cold.
- Larger iteration and stepping limits did not help.
- At slow_cold the preset's operating point fails with the ramp of f2d688f too.
  It converges when the ramp's peak-replica section is replaced by a source at
  the peak's level, but not with any one of its devices removed (the share
  switches, the track switches, the clear switch or the hold capacitor), nor
  with .ic on peak, hold, tracked and the ramp node.
So the operating point sits on a knife edge, where one device flips it, and the
cells stay out of main until every converter deck finds it at every corner.

### Preset with the forced off-time

With the switch held off through the reset pulse, the preset's vc fell 23 to
47 mV under the settled vc at tt, and the 1 MHz, 50 mA regulation window drifted
by 1.11 mV. The preset's on-time correction was refitted from the settled vc of
the four regulation runs at tt: -22 ns at 1 MHz and 5 mA to -38 ns at 50 mA, -5
and -3 ns at 2 MHz. It was not refitted at the other corners.

## Waveforms looked at

The waveforms read were those of the sign-off run (fb, lx, gp, uv_comp's gate) and of a
hand rerun of two regulation decks at tt with vc, ramp, comp and the coil current
also saved (2 MHz at 50 mA, 1 MHz at 5 mA). At 2 MHz and 50 mA the coil current
falls to about 3 mA, just at the continuous boundary, and vc crosses the ramp
cleanly once a cycle. At 1 MHz and 5 mA the coil current peaks near 45 mA and lx
rings at about 2.7 V peak to peak around the output for the whole off-time. The
ringing is the coil against the diode and switch capacitance with little damping.
In both runs fb still drifts by about 1 mV over the 20 us window, so the
regulation figures include a small part of the slow settling from the preset
state. In no_load the output climbs after the soft-start and holds near the OV
trip (1.25 to 1.26 V) for the rest of the run. In startup the output starts at
-0.25 V, because the 50 mA sink is on from the start and the Schottky carries it
before enable. The first 10 us after enable rise faster than ss, because the
amplifier has no control while fb is below its input range. In the startup run
at tt of the 2026-12-23 sign-off run (fb, lx and gp read back from its output)
fb jumps to about 0.4 V by 15 us, rests there until about 25 us, follows ss to
1.2 V near 72 us and peaks at 1.237 V, just over the band's top of 1.236 V,
before it settles (96.8 us printed); lx and gp switch from about 8 us on. vc
against the ramp and the coil current were not saved in that run.

With KLU and the flux offset (2026-12-24, schematic, tt) we read fb, lx and gp
of the whole CI run's startup and load_step (1 MHz) runs of commit 2f93a34 (a
commit that was not kept; README, results), and
reran three of its decks by hand with vc, the ramp and the coil node also saved:
regulation at 1 MHz and 5 mA, at 2 MHz and 50 mA, and the load step at 1 MHz.
The coil current was taken as the drop across the coil's 1.48 ohm over that
resistance, which carries the real current whatever the flux offset.
- Start-up: fb starts at -0.2 V, rises to about 0.4 V by 12 us, follows ss from
  about 20 us, reaches the band near 68 us and peaks at 1.2357 V at 93.7 us; lx
  switches from 3.2 us, and rings in DCM from about 68 us on.
- Regulation at 2 MHz and 50 mA: vc holds near 0.865 V and crosses the ramp once
  a cycle; the coil current runs from 4.5 to 98 mA, just inside continuous
  conduction; fb ripples by 1.0 mV. Its mean over 30 to 40 us is 50.10 mA when
  summed as backward Euler sums it (each step's current at its end), against the
  50 mA load and 0.1 mA charging the output; a trapezoidal sum of the same samples
  gives 51.03 mA, because the steps are long on the coil's ramps.
- Regulation at 1 MHz and 5 mA: pulses of 43 mA peak, then lx rings about
  2.7 V peak to peak while the coil current rings by about 3 mA, decaying within
  the cycle; vc sits at 0.542 V.
- Load step at 1 MHz: from 30 us vc climbs slowly and uv_comp lifts it to about
  0.93 V for one to three cycles at a time, six times in the 20 us after the step;
  the coil current then peaks near 180 to 200 mA, and fb swings between 1.178 and
  1.189 V, the hold at the trip that the longer runs must outlast.

For the presets and run lengths of backward Euler, fb was read as 2 us means and
vc and ss as 5 us means from the hand runs of 2026-12-23 (`signoff sim`,
schematic): the 12 regulation runs, the load and line steps at tt, and no_load,
startup, clock_late and reenable at the three corners. gp, lx and the coil
current were not read in those runs. In clock_late, ss waits near 0.5 V at its
clamp while the clock is missing, so the output rises with ss once the clock
starts and ov_comp catches it at its trip (1.250 to 1.281 V). In reenable, ss
restarts from 0 V, and fb holds 1.200 V (1.189 V at fast_hot by leakage) until
ss meets it, because the amplifier's output is held low and the integrator
winds up slowly at no load.

From the second whole CI run (commit 19222ea, 2026-12-23, schematic) these were plotted:
the saved nodes (fb, pvin, lx, gp, and uv_comp's output in load_step) of
load_step, line_step, no_load, startup, clock_late and reenable at every corner
where the run saved them; the regulation, iq and efficiency waveforms were not
plotted. In load_step fb stays within about 1 mV of 1.200 V until the step at
30 us, falls about 20 mV within 5 us, and then sits 10 to 20 mV low while
uv_comp's output toggles every 2 to 4 us and gp skips cycles, which is the
undecided recovery of load_step_recovery. In line_step fb has settled to within
about 1 mV by 40 us at every corner (the fast_hot 50 mA run first swings to
1.206 V near 9 us), pvin rises from 3.3 to 3.6 V at 50 us, and fb falls 6 to 13 mV
over the next 15 to 20 us and has not come back by 80 us; the row reads the
largest deviation, which is inside the run. At the first turn-on gp is held
low without a break for 0.8 to 4.9 us in startup and 7.9 to 9.9 us in
clock_late (ss at its clamp while the clock was missing), and pvin dips by 0.10
to 0.14 V through the supply's source impedance while the capacitor charges
(0.015 to 0.035 V in no_load, where gp is never low for more than 0.5 us). In
no_load and clock_late the switching stops once fb reaches the OV trip, and fb
ends the run at 1.241 to 1.278 V. In reenable gp stays at pvin for the
whole run: the capacitor holds 1.2 V at no load, so the loop has nothing to
supply, and at fast_hot fb leaks down to 1.188 V by 130 us without a switch
pulse; no switching after ss meets fb is in the run.

## Crossings

The block benches were run once at the crossings of the specification's ranges
(`make crossings`, benches/crossings.toml, schematic, 2026-12-22). The crossings
are slow_hot_low (ss, 3.0 V, 125 C, wcs passives), fast_hot_low (ff, 3.0 V,
125 C, bcs), fast_cold_high (ff, 3.6 V, -40 C, bcs), and passives against
transistors at 3.3 V and 27 C (ss with bcs, ff with wcs). The converter benches
were not run there.

| row | worst | where | range over the five crossings |
|---|---|---|---|
| ea_phase_margin | 81.1 deg | fast_hot_low | 81.1 to 95.6 deg |
| ea_offset (nominal) | 0.114 % | slow_hot_low | 0.001 to 0.114 % |
| bias_startup | 0.046 us | slow_hot_low | 0.019 to 0.046 us |
| ov_trip_corners | 1.2765 V | slow_hot_low | 1.2483 to 1.2765 V |
| uv_trip_offset | 18.0 mV | fast_cold_high | 17.5 to 18.0 mV |
| ramp_fsel | 0.983 | slow_hot_low | 0.983 to 0.995 |
| switch_resistance | 0.78 ohm | slow_hot_low | 0.32 to 0.78 ohm |
| softstart_ramp | 55.2 us | fast_cold_high | 55.2 to 86.6 us, missed at three crossings |
| softstart_clamp | 453 mV | slow_hot_low | 353 to 453 mV |

The soft-start ramp leaves its 57 to 85 us budget at fast_cold_high (55.2 us),
slow_fast_passives (56.3 us) and slow_hot_low (86.6 us). The ramp follows the
R·C of the VREF/R resistor and the soft-start capacitor, and the plan's budget
does not cover these combinations. The mirror's share has not been separated. The start-up
row (settle in 150 us) still has 60 us of margin at 86.6 us, so this is kept as a
listed miss of the project's own row at the crossings, not mended yet.
