Design review
=============

The plan was reviewed by reading before any circuit was designed, and a second
reading added two cases (S1 and S2). Every case below was worked with numbers
against the plan. The last column names the row or run that covers it, and says
where that row is not built yet. Rows not built stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Zeros at the 23 kHz resonance and a fast integrator leave about 30 degrees
       at 5 mA in DCM, and more gain moves the CCM crossover to about 200 kHz.
       The coil's resistance splits the resonance into real poles near 7 and 70 kHz.
     - breaks loop_phase_margin or loop_crossover
     - Zeros on either side of 23 kHz near the real poles, CCM crossover 60 to
       70 kHz at tt, from the loop calculation in the design notes.
     - Loop calculation (design notes). Model rows loop_phase_margin and
       loop_crossover, not built yet.
   * - R2
     - A 5 to 50 mA step from DCM needs vc to rise 0.2 to 0.29 V while the
       delivered current goes as the square of the duty. The averaged equations
       give 45 to 58 mV with a linear network.
     - breaks load_step_undershoot
     - uv_comp lifts vc with a bounded current through Riso while FB is 15 to
       20 mV below VREF.
     - load_step at both clocks and every corner.
   * - R3
     - A width-ratio offset in strong inversion scales with overdrive, and the
       trip leaves 1.24 to 1.28 V at the corners.
     - breaks ov_trip_corners
     - Pair deep in weak inversion, offset n·kT/q·ln(k) centred at 57 mV at 27 C.
     - ov_trip_corners at every corner, ov_trip with 30 mismatch samples.
   * - R4
     - A soft-start current from the beta multiplier spreads as 1/(µR²): 135 us
       at slow_cold and 34 us at fast_hot.
     - likely breaks startup_settle
     - Soft-start charged by VREF/R through a follower, so only R·C spreads it.
     - startup_settle and startup_peak at every corner.
   * - R5
     - A model linearised at either load misses the transistor load step by 30
       to 50%.
     - likely breaks model_agreement
     - Load step from the large-signal averaged equations in time.
     - model_agreement, not built yet.
   * - R6
     - A late or returning clock meets an amplifier wound up to its top, and a
       slow VIN ramp with EN high lets the output follow VIN before the
       amplifier works. Both put 1.3 to 1.4 V on the core.
     - overvoltage on the core at power-up
     - UVLO near 2.7 V with hysteresis, SS clamped to FB + 0.15 V, amplifier
       output clamped above the ramp peak, Riso of 100 kohm or more.
     - vin_ramp_peak and clock_late_peak, own rows under 1.30 V at every corner.
   * - R7
     - The off switch sees VIN plus the diode drop, up to about 4.0 V at
       fast_hot, above the 3.3 V stated for sg13_hv devices.
     - reliability exposure, no row
     - Largest VDS and VGD of the switch printed by the converter benches and
       stated in the datasheet. No cascode in this step.
     - switch_vds_max_v and switch_vgd_max_v printed by every converter bench.
   * - R8
     - 67 converter transients at 4 CPU minutes each miss the 30 minute aim.
     - misses the CI time aim
     - Preset settled states, one switch instance with fingers, saved nodes only,
       a run table. Not met: the 1 ns step of trapezoidal integration, or gear
       integration with a 5 ns step in line_step, no_load, startup, vin_ramp and
       clock_late, which the converter needs to finish (design notes), makes a
       60 us regulation run take 5 to 11 CPU minutes and a 140 us no-load run
       up to 42.
     - CI wall time and per-bench CPU time in the README.
   * - R9
     - Equal FSEL branches and a one-shot timed by bias current give a Vp ratio
       of 0.95 at slow_cold.
     - breaks ramp_fsel
     - One-shot timed by rppd and cap_cmim, FSEL branch 2.05 times the first.
     - ramp_fsel at every corner, and the fault fsel_disconnected.
   * - R10
     - A 5 MHz amplifier cannot realise the network's poles, so the CCM
       crossover moves to 150 to 189 kHz with 20 degrees of margin.
     - breaks loop_crossover
     - Amplifier GBW of 10 MHz or more, checked against the network's noise gain.
     - ea_loop prints the GBW. Model rows, not built yet.
   * - S1
     - No load, output at 1.2 V, EN toggled. The gate is released before the
       beta multiplier, amplifier and comparators have bias, so pwm_comp can hold
       the switch on for microseconds and push the output to about 1.37 V. The
       benches that start from an empty capacitor cannot show it.
     - overvoltage on the core after a re-enable
     - The bias block's enable rises only after its current is established and
       a further RC delay has passed. Until then the driver holds the gate at
       PVIN and the soft-start input holds the amplifier's output low.
     - reenable_peak, own row under 1.30 V at every corner.
   * - S2
     - A UV trip that mirrors ov_comp drifts PTAT by 1.71 times over
       temperature. With the amplifier and comparator offsets, a trip set at
       20 mV loses the step budget at 125 C, and one set at 15 mV fires in
       steady state at -40 C.
     - breaks load_step_undershoot, or makes uv_comp fire in regulation
     - UV offset set by the temperature-flat VREF/R current through a resistor
       matched to the reference resistor.
     - uv_trip_offset, own row at every corner. Load steps at both temperature
       extremes with the two offsets opposed are not built yet.
   * - R11
     - The ramp's pedestal resistor carries the VIN-fed charging current, so the
       valley follows VIN (0.39 to 0.55 V over 3.0 to 3.6 V). A 100 mV rise of
       VIN at 1 MHz and 5 mA shortens the on-time by about 22%, which leaves
       line rejection near 26 to 27 dB.
     - breaks the margin of line_rejection and the stretch row
     - Pedestal from a VIN-independent VREF/R current, so only the slope
       follows VIN. Not built yet.
     - line_step at every corner with 25% margin, and the model's
       line_rejection, in the step that closes the corners.
   * - R12
     - The preset state was set from the typical ramp. At fast_hot the duty
       started near zero and at slow_cold FB was still falling at the end of the
       run, so the figures read settling from the preset.
     - rows judged on the wrong quantity
     - Each deck that starts regulating first measures its own corner's ramp
       valley and height in a 2.25 us run and restarts from a vc that gives the
       expected duty on that ramp. A window that must be steady fails when FB
       moves by more than 1 mV across it.
     - drift_mv printed by regulation, load_step, line_step, iq and
       efficiency, which fail above 1 mV (at most 0.73 mV in the CI run of
       2026-12-23). The pytest cases of a drifting and a steady window.
   * - R13
     - The soft-start capacitor is grounded while disabled. EN low for 1 us
       under 50 mA restarts ss from 0 V while the load drains the output, a dip
       of about 25% for about 75 us.
     - the core supply dips on an enable glitch
     - ss held at FB while disabled. Not built yet.
     - Own row reenable_load, in the step that closes the corners.
   * - R14
     - ngspice's step control does not resolve a logic chain that switches
       within one step, and runs stopped with 'timestep too small'. No setting
       finished every case, and a pending row for a stop was not stable between
       machines.
     - misses the CI aim, and leaves rows without figures
     - One set of settings for every converter deck (benches/simulator.inc,
       backward Euler), chosen as the one setting under which no converter run
       has stopped, and a rerun of every converter deck with a changed first
       step.
     - ``make robustness`` and doc/robustness.md (2026-12-23: 45 converter
       runs finished under both first steps, 52 of 52 pairs agree). CI time in
       the README.
   * - R15
     - Estimated wire loads sat on five long nets only, while the logic and
       bias nets inside the blocks carried only their device capacitance.
     - figures optimistic by a few ns of delay
     - An estimated wire load on every net of every cell and of the top level,
       with its length and layer beside it.
     - shortest_pulse_ns, printed by regulation at both clocks (60.7 to
       77.9 ns at 2 MHz and 5 mA in the CI run of 2026-12-23).
   * - R16
     - At fast_hot and 5 mA the DCM pole and the integrator take about 178
       degrees, so the landed network leaves 33.5 to 38.9 degrees, and
       slow_cold's CCM crossover is 114 kHz.
     - breaks loop_phase_margin and risks loop_crossover
     - First zero near 1.5 to 2 kHz, second near 23 to 35 kHz, rhigh for the
       large resistors. A candidate network (R1 rhigh, R2 rppd, first zero
       1.54 kHz) meets both rows by calculation, but is not in the cell yet,
       because the converter benches drift with its slower integrator.
     - The loop table in the design notes (``python3 -m katydid.loop``, hand
       calculation on block figures of the schematic, 2026-12-24): the landed
       network gives 32.0 degrees and 101.4 kHz, the candidate 55.4 degrees and
       77.3 kHz. The model rows follow with the model.
   * - R17
     - The project's own start-up rows made up 4,650 of 7,850 simulated
       microseconds a CI run, and the 1 ms VIN ramp ran last.
     - misses the CI aim
     - The VIN ramp takes 300 us and runs outside CI (``make startup-cases``),
       the late clock starts 100 us after EN, and the re-enable run ends
       107 us after EN returns, once ss has met fb at every corner.
     - The run table, CI time and CPU total in the README.
   * - R18
     - Once a cell has its layout key, a fault patched into its schematic
       changes nothing, and the fault check fails.
     - planted faults stop being caught after the layout
     - ov_equal_pair moves into the layout script of ov_comp. Not built yet.
     - The fault runs of both configurations, in the step that draws the core.
   * - R19
     - Holding ss at FB while disabled, with 50 mA on FB before enable, starts
       ss at -0.25 to -0.49 V and adds 17 to 34 us to start-up at slow_cold.
     - breaks startup_settle at slow_cold
     - ss held at FB only while FB is above about one NMOS threshold. Not built
       yet.
     - startup_settle at every corner and reenable_load, in the step that
       closes the corners.
   * - R20
     - With ov_equal_pair in the layout, the circuits hold one planted fault.
     - a required fault missing
     - A second circuit fault on the bias block's start-up branch. Not built yet.
     - The fault runs, in the step that draws the core.
   * - R21
     - A first zero at 1.5 to 2 kHz makes the integrator 4 to 5 times slower,
       and the output settles within 1 mV some 200 to 270 us after the load
       step.
     - breaks the CI budget, or leaves load_step_recovery undecided
     - The loop calculation gives the time: uv_comp holds fb at its trip while
       the integrator moves vc by 0.2 to 0.4 V, so with the candidate network
       the output comes within 1 mV 0.9 to 2.3 ms after the step, 1,330 to
       3,800 CPU minutes for the six runs, out of the CI budget. A shorter
       recovery needs uv_comp to charge the integrator.
     - load_step_recovery at every corner, and the run table in the README.
   * - R22
     - Backward Euler costs 0.1 to 0.3 CPU minutes a simulated microsecond, so
       the locked rows' runs can reach CI's time limit.
     - misses the CI aim and risks CI's limit
     - Every converter run cut to what its row needs, the simulated
       microseconds counted a bench, and the VIN ramp taken out of CI.
     - CI time and CPU total in the README (69 minutes and about 520 CPU
       minutes on 2026-12-23), ci_time in signoff/pending while over 30
       minutes.
   * - R23
     - The stops move with small changes, so a clean pass on today's cells says
       nothing about later cells.
     - rows left without figures after later changes
     - Every later step reruns ``make robustness`` on what it changed.
     - doc/robustness.md, with the date of its run.
   * - R24
     - A wind current that stops when FB passes uv_comp's trip leaves C1 a
       whole trip short, and the 17.6 to 18.2 mV error is left to the slow
       pole, 230 to 450 us to come within 1 mV.
     - breaks load_step_recovery or the run budget
     - The boost follows the amplifier's own error (the drop across R2) and
       stays enabled until that error crosses zero or falls under about 1 mV
       at FB, its offset included.
     - The averaged model's load steps at every corner with offsets opposed
       (design notes, averaged model in time): with the candidate network no
       boost current from 0.3 to 3 uA, nor a two-sided, linear or
       charge-bounded boost, brings the output within 1 mV inside 60 us of the
       step, so the plan must be revised before the boost is built.
       load_step_recovery stays listed.
   * - R25
     - The slow integrator cannot track the 70 us soft-start, and a boost kept
       out of soft-start leaves the output within 3% only 250 to 400 us after
       enable; a 3 uA boost acting from the start holds the output at the OV
       trip.
     - breaks startup_settle
     - The boost is off at the amplifier's output clamp and is sized from the
       start into 50 mA as well as from the load step.
     - The averaged model's start into 50 mA with offsets and the soft-start's
       crossing spread. It shows the case the other way round: comp follows SS
       volt for volt while C1 holds its charge, so with R1·C1 of 82 us FB runs
       about 1 V ahead of SS and rests at the OV trip, and uv_comp never trips.
       A boost that also sources into wind above a second trip settles the
       start in 70 to 71 us (model). startup_settle and startup_peak on the
       landed cells are met.
   * - R26
     - A load-step run that must settle a trip-sized tail lasts 274 to 487 us,
       and with the candidate network the window before the step drifts by
       1.21 mV.
     - leaves load_step_recovery undecided or breaks CI
     - Remove the tail (R24), fix the preset first, take each run's length from
       the model and count its CPU time.
     - The model's run lengths (landed network: 191 to 219 us, 1,222 us for
       the six runs; candidate network: undecided, because no case enters the
       band) and the budget in the README. The preset fix comes with the cells.
   * - R27
     - uv_comp's trip is referred to VREF while the loop regulates at VREF plus
       the amplifier's offset, so at +10 mV of offset FB falls 28 mV before
       uv_comp acts.
     - risks load_step_undershoot's margin; false trips
     - Refer uv_comp to inn and restate its push over the corners.
     - uv_trip_mismatch (30 fixed-seed samples at tt, 16.6 to 19.5 mV, sigma
       0.73 mV, referred to VREF on the landed cell) and the model's opposed
       offsets. The trip referred to inn and uv_opposed_offsets come with the
       new cell.
   * - R28
     - A clock change with FSEL moves the delivered current at fixed vc: 1 to
       2 MHz at 5 mA dips the output about 24 mV, and 2 to 1 MHz at 50 mA holds
       it at the OV trip for 76 to 130 us.
     - an unstated transient beside busy logic
     - State both in the datasheet, and run them in the model and in a
       recorded make target.
     - The averaged model's FSEL cases with the landed network: 1 to 2 MHz at
       5 mA dips 1.7 to 2.5 mV, 2 to 1 MHz at 50 mA peaks at 1.215 to 1.222 V.
       ``make fsel-change`` and the datasheet come with the cells.
   * - R29
     - A run that ends when FB first enters the 1 mV band leaves the recovery
       undecided, an overshoot after the band entry is never seen, and a tail
       that ends low would give a negative ratio.
     - leaves load_step_recovery undecided, or passes it falsely
     - Decide when FB ends within 1 mV and the model's peak time has passed;
       the overshoot is the largest rise above the level after the minimum, or
       0.
     - The recovery measurement's tests (tests/test_waveform.py and
       tests/test_post.py: a tail ending 0.5 mV low gives 0, an overshoot after
       the band entry is caught, a run ending outside the band, before the peak
       time or truncated is refused) and load_step_recovery.
   * - R30
     - The added runs cost 135 to 170 CPU minutes on top of 520, which takes
       CI to 86 to 103 minutes before the cost levers are shown to hold.
     - breaks the 100 minute cap
     - The levers first, across every deck, every added run counted at the
       model's length, and the lock's long rows listed first.
     - KLU and the coil's flux offset in every converter deck, doc/robustness.md,
       the run table and the budget in the README.
   * - R31
     - The sizing asks for uv_comp's 3 sigma offset and the boost's release
       error, which no run measures.
     - the boost sized on guesses
     - uv_trip_mismatch over 30 samples, boost_release at every corner and over
       30 samples, both fed into the model.
     - uv_trip_mismatch (sigma 0.73 mV, in the model's opposed offsets).
       boost_release comes with the boost's cell.
   * - R32
     - The boost's current at 20 mV had no limit, while 1 uA settles the start
       and 3 uA misses it.
     - a row that cannot fail
     - boost_current inside the window that the model gives.
     - The window in the design notes: empty for every boost form tried with
       the candidate network, so no bound can be set yet. The row comes with
       the boost's cell.
   * - R33
     - The corners would be called closed on four changed cells without
       rerunning the crossings, and the soft-start ramp already misses its row
       at three crossings.
     - corners closed without their crossings
     - ``make crossings`` on the changed cells, the soft-start's crossing
       spread in the model's start-up, the soft-start mended or listed.
     - The model's start-up at 55.2 and 86.6 us of soft-start with the landed
       network: 82.9 to 120.1 us, 1.235 to 1.270 V. crossings_softstart stays
       listed, and ``make crossings`` on changed cells comes with them.
   * - R34
     - At start-up FB runs ahead of SS by about 0.9 V·R1·C1/T_ss, about 1 V with
       an 82 us integrator, so uv_comp never trips and a draw-only boost never
       acts.
     - breaks startup_settle with a slow integrator
     - R1·C1 of 6.3 us and a two-sided boost whose upper trip sources into wind.
     - The model's starts into 50 mA, 97 to 103 us worst over every corner,
       crossing and offset case. The cells of 1714121 (held out of main):
       69.0, 81.6 and 59.9 us in a partial CI run.
   * - R35
     - The amplifier's clamp sat 0.4 V under the ramp's peak at fast_hot and
       0.6 V over it at slow_cold.
     - a limit that does not hold over the corners
     - The clamp follows a held sample of the ramp's peak.
     - amp_clamp with the cells of 1714121, held out of main: 86.1, 82.3 and
       93.4 mV above the peak.
   * - R36
     - Nothing bounded the duty below 1, and the start held the switch on for up
       to 4.9 us, 1 to 1.4 A in the coil.
     - stress on the switch, coil and bond wires
     - The reset pulse turns the switch off in every cycle (the driver's blank
       input); the start's coil peak held to 0.5 A.
     - driver_blank_off with the cells of 1714121 (24.5 to 24.6 ns of 25);
       startup_coil_peak missed there (1.36 A at tt). Both are held out of main
       with those cells.
   * - R37
     - The switch sees up to 4.40 V off, above the kit's 3.3 V.
     - a device over its rating
     - An own row, switch_stress, pending until the switch is stacked.
     - switch_stress came with the cells of 1714121 (4.26 V at tt in the
       start) and is held out with them.
   * - R38
     - The reenable bench never restarts the switch, so its row cannot fail.
     - a check that cannot fail
     - reenable_load past the restart under 50 mA.
     - Not built. The soft-start that holds ss at FB is held back (design
       notes), and reenable_load comes with it.
   * - R39
     - uv_trip fed uv_comp's reference from an ideal source.
     - a margin that is not measured
     - The bench drives uv_comp from the bias cell.
     - uv_trip_mismatch with the bias cell in the bench of 1714121: 15.84 to
       18.97 mV over 30 samples. Held out of main with that cell.
   * - R40
     - The network's poles above 2 MHz leave the amplifier's bandwidth as the
       loop's upper pole and let the switching ripple reach vc.
     - a loop row that rests on an unstated pole
     - Rows met with the GBW 20% low; vc's ripple under a tenth of Vp.
     - The loop table of the fast network at the GBW 20% low (46.2 degrees,
       97.4 kHz). vc_ripple with the cells of 1714121: 0.131 and 0.168 at 50 mA
       at tt, a miss held out with those cells.
   * - R41
     - uv_comp toggled 11 times in 20 us at its trip.
     - a comparator chattering at its trip
     - A few mV of hysteresis.
     - uv_trip of 1714121: 3.7 mV of hysteresis and two edges in each sweep at
       every corner; the model carries 3 mV. Held out of main.
   * - R42
     - The model gave 31.5 mV of undershoot at fast_hot and 2 MHz against
       18.3 mV on the transistors.
     - model_agreement would fail
     - The cause: uv_comp's push follows the beta multiplier, 3.7 uA at
       fast_hot, where the model took 2.5 uA. In the design with the fast
       network the push mirrors the VREF/R current, and the model scales it
       with rppd.
     - The earlier model with the scaled push: within 18% at all six points
       (design notes). model_agreement comes with the model bench.
   * - R43
     - CI takes 444 to 483 CPU minutes, which a 2-core machine cannot finish.
     - nothing lands on a small machine
     - CPU minutes are the budget, every run counted, ci_time pending.
     - The README's run table; ci_time.
   * - R44
     - A release on the error needs mV precision that untrimmed offsets break.
     - breaks the run budget or the recovery
     - A fixed hold after both trips clear.
     - boost_hold of 1714121 at every corner (42.4 to 57.6 us) and over 30
       samples (45.8 to 53.5 us), held out of main; the model's window.
   * - R45
     - A boost budget by current and span admitted points outside the window.
     - a row that passes a failing design
     - Rows on the transconductance and the bound.
     - boost_gm (7.40 to 8.33 uA/V, 7.86 to 8.21 over 30 samples) and
       boost_current (1.44 to 1.66 uA) of 1714121 at every corner, held out of
       main; the window is a point at 8.5 uA/V and 30 us under the plan's aims,
       and every point with a hold of 30 us or more holds the locked 0.30
       (design notes).
   * - R46
     - An rhigh R1 meets the loop rows only at the locked corners' pairing of
       temperature and supply.
     - loop rows missed at the crossings
     - The VIN/R ramp with an all-rppd network, the crossings in the loop
       calculation.
     - ``python3 -m katydid.loop`` over the locked corners and the five
       crossings, and its test of the fast network at the measured GBW and 20%
       low.
   * - R47
     - The longer load steps and the added runs take CI to about 646 CPU minutes.
     - CI near its stop
     - Runs sized from the slowest offset case plus 20%, windows before the step
       cut, regulation read from the load step.
     - The model's run lengths (84 to 123 us after the step, the slowest offset
       case plus 20%). Load steps of 115 us after a step at 30 us ran with the
       cells of 1714121; a window of 10 us before the step did not settle at tt.
       The regulation runs were not folded in. ci_time.
   * - R48
     - Figures read only from preset starts hide the output held at uv_comp's
       trip after enable into a light load or a step up in load.
     - misleads the results
     - Said beside the figure.
     - README, results.
