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
 ss ──► [softstart]──ss──┐               [ov_comp]      [uv_comp]       │
                 │      ┌┴────┐  comp  ┌──────┐  vc        │             │
 fb ──[type3]────┼──────┤ ea  ├────────┤ Riso ├───┬──── pull-down / push-up
                 │      └─────┘        └──────┘   │
                 │                                ▼
 clk, fsel ──► [ramp] ───────ramp──────────► [pwm_comp] ──► [driver] ──gp──► [power_switch] ──► lx
 en, avin ───► [bias] ──► enable, bias currents, VREF/R current            (pvin)
```

## Results

Figures from `signoff run signoff/katydid_buck.toml`, all from the schematic
(no block is drawn yet), at the locked corners tt (3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 125 C, bcs passives).

RESULTS_TABLE

## Running it

Two commands set up a fresh machine and run everything:

    make signoff    # sign-off of the converter
    make test       # pytest, then `signoff run` on every configuration, then the pending list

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
