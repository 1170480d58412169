* Integration for the converter decks that trapezoidal integration stops.
* Trapezoidal integration leaves a point-to-point oscillation on the driver's stiff
* internal nodes, and these decks stopped with 'timestep too small' under it at
* tt. Gear with a tighter reltol runs them through; the decks that include this
* limit the step to 5 ns. Gear stopped two regulation runs at tt at 45 us (the
* Schottky diode and pvin), so regulation, load_step, iq, efficiency and reenable
* keep trapezoidal integration with a 1 ns step (design notes, converter
* simulation).
.option method=gear reltol=1e-4
