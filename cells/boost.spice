.subckt boost avin vss inn wind comp peak ibias low high

* BIAS
* ibias must be a VREF/R-type sink, because the bound and the hold follow it. The bias
* current returns through xrt, so the port sits I*R below the mirror gate and serves as
* the hold comparator's threshold.
xpd gate gate avin avin sg13_hv_pmos w=4u l=8u $ 2.5 uA diode, long for matching
xrt gate ibias vss rppd w=0.5u l=780u b=0 $ 400 kohm, 1 V below the gate

* TRANSCONDUCTOR
* The pair runs all the time and only its output is switched, so that enabling the
* boost injects no charge into inn and wind.
xta source_a gate avin avin sg13_hv_pmos w=1.2u l=8u $ 0.75 uA
xtb source_b gate avin avin sg13_hv_pmos w=1.2u l=8u $ 0.75 uA
xpa drain_a inn source_a source_a sg13_hv_pmos w=20u l=1u $ weak inversion, 20 um2 on inn
xpb cross wind source_b source_b sg13_hv_pmos w=20u l=1u $ matched to xpa
xrd source_a source_b vss rppd w=0.5u l=195u b=0 $ 100 kohm, sets gm with the pair's 2/gm
xna drain_a drain_a vss vss sg13_hv_nmos w=2u l=8u $ mirror diode
xnb cross drain_a vss vss sg13_hv_nmos w=2u l=8u $ matched to xna

* DRAW SIDE
* The cascode's gate sits on inn, so it only draws from wind, and only while the pair's
* drain lies a threshold below inn.
xds cross draw_on draw vss sg13_hv_nmos w=1u l=1u $ switch
xdc wind inn draw vss sg13_hv_nmos w=4u l=1u $ rectifying cascode, 4 um2 on inn

* SOURCE SIDE
* A wide diode from the switch into wind keeps the pair's drain within a threshold of
* wind, and blocks any current out of wind.
xss cross source_off source avin sg13_hv_pmos w=4u l=0.5u $ switch, well on avin so that no junction opens while off
xsc wind wind source source sg13_hv_pmos w=40u l=1u $ rectifying diode, weak inversion

* HOLD TIMER
* The capacitor is charged to avin during a trip and discharged by a 1/16 copy of the
* bias until it reaches the port, I*R + Vsg below avin. The hold of 16*C*(R + Vsg/I) so
* follows R*C, with a share of Vsg.
xtr timer trip_off avin avin sg13_hv_pmos w=1u l=1u $ reset to avin
xtl timer vss vss vss sg13_hv_nmos w=10u l=0.5u $ its off-state leakage holds timer at vss while the bias is off
xct timer vss cap_cmim w=51u l=51u $ 3.9 pF
xtc slow gate avin avin sg13_hv_pmos w=0.5u l=16u $ 1/16 of the bias
xtd slow slow vss vss sg13_hv_nmos w=1u l=8u $ nmos diode
xte timer slow vss vss sg13_hv_nmos w=1u l=8u $ discharge
xht hold_tail gate avin avin sg13_hv_pmos w=0.4u l=16u $ 0.13 uA
xh1 hold_mid timer hold_tail avin sg13_hv_pmos w=4u l=2u $ comparator pair
xh2 hold_out ibias hold_tail avin sg13_hv_pmos w=4u l=2u $ matched to xh1
xh3 hold_mid hold_mid vss vss sg13_hv_nmos w=1u l=4u $ mirror load
xh4 hold_out hold_mid vss vss sg13_hv_nmos w=1u l=4u $ matched to xh3
xhl hold_out vss vss vss sg13_hv_nmos w=4u l=0.5u $ its off-state leakage clears the hold while the bias is off

* CLAMP DETECTOR
* The comp device is 4.5 times wider and the pair runs in weak inversion, so the output
* falls once comp is about n*kT/q*ln(4.5) above peak.
xct1 clamp_tail gate avin avin sg13_hv_pmos w=0.4u l=16u $ 0.13 uA
xc1 clamp_out comp clamp_tail avin sg13_hv_pmos w=18u l=2u $ 4.5 units
xc2 clamp_mid peak clamp_tail avin sg13_hv_pmos w=4u l=2u $ one unit
xc3 clamp_mid clamp_mid vss vss sg13_hv_nmos w=1u l=4u $ mirror load
xc4 clamp_out clamp_mid vss vss sg13_hv_nmos w=1u l=4u $ matched to xc3

* TRIP LOGIC
xt1 trip_mid low avin avin sg13_hv_pmos w=2u l=0.5u $ nor of the trips
xt2 trip_off high trip_mid avin sg13_hv_pmos w=2u l=0.5u
xt3 trip_off low vss vss sg13_hv_nmos w=1u l=0.5u
xt4 trip_off high vss vss sg13_hv_nmos w=1u l=0.5u

* SIDE LATCH
xl1 draw_sel_mid high avin avin sg13_hv_pmos w=2u l=0.5u $ draw_sel = nor(high, source_sel)
xl2 draw_sel source_sel draw_sel_mid avin sg13_hv_pmos w=2u l=0.5u
xl3 draw_sel high vss vss sg13_hv_nmos w=1u l=0.5u
xl4 draw_sel source_sel vss vss sg13_hv_nmos w=1u l=0.5u
xl5 source_sel_mid low avin avin sg13_hv_pmos w=2u l=0.5u $ source_sel = nor(low, draw_sel)
xl6 source_sel draw_sel source_sel_mid avin sg13_hv_pmos w=2u l=0.5u
xl7 source_sel low vss vss sg13_hv_nmos w=1u l=0.5u
xl8 source_sel draw_sel vss vss sg13_hv_nmos w=1u l=0.5u

* ENABLE
* Long first inverters keep the crowbar current small while the slow comparator
* outputs cross.
xe1 hold_n hold_out avin avin sg13_hv_pmos w=0.5u l=4u $ slow input
xe2 hold_n hold_out vss vss sg13_hv_nmos w=0.5u l=4u $ slow input
xe3 held hold_n avin avin sg13_hv_pmos w=1u l=0.5u
xe4 held hold_n vss vss sg13_hv_nmos w=1u l=0.5u
xe5 clamp_n clamp_out avin avin sg13_hv_pmos w=0.5u l=4u $ slow input
xe6 clamp_n clamp_out vss vss sg13_hv_nmos w=0.5u l=4u $ slow input
xe7 free clamp_n avin avin sg13_hv_pmos w=1u l=0.5u
xe8 free clamp_n vss vss sg13_hv_nmos w=1u l=0.5u
xe9 off held avin avin sg13_hv_pmos w=1u l=0.5u $ off = nand(held, free)
xe10 off free avin avin sg13_hv_pmos w=1u l=0.5u
xe11 off held off_mid vss sg13_hv_nmos w=2u l=0.5u
xe12 off_mid free vss vss sg13_hv_nmos w=2u l=0.5u
xe13 on off avin avin sg13_hv_pmos w=1u l=0.5u
xe14 on off vss vss sg13_hv_nmos w=1u l=0.5u

* SIDE GATES
xg1 draw_on_mid off avin avin sg13_hv_pmos w=2u l=0.5u $ draw_on = nor(off, source_sel)
xg2 draw_on source_sel draw_on_mid avin sg13_hv_pmos w=2u l=0.5u
xg3 draw_on off vss vss sg13_hv_nmos w=1u l=0.5u
xg4 draw_on source_sel vss vss sg13_hv_nmos w=1u l=0.5u
xg5 source_off on avin avin sg13_hv_pmos w=1u l=0.5u $ source_off = nand(on, source_sel)
xg6 source_off source_sel avin avin sg13_hv_pmos w=1u l=0.5u
xg7 source_off on source_off_mid vss sg13_hv_nmos w=2u l=0.5u
xg8 source_off_mid source_sel vss vss sg13_hv_nmos w=2u l=0.5u

* WIRE LOADS
cwire_gate gate vss 8f $ 50 um of metal 1
cwire_source_a source_a vss 3f $ 20 um of metal 1
cwire_source_b source_b vss 3f $ 20 um of metal 1
cwire_drain_a drain_a vss 3f $ 20 um of metal 1
cwire_cross cross vss 3f $ 20 um of metal 1
cwire_draw draw vss 1f $ 5 um of metal 1
cwire_source source vss 1f $ 5 um of metal 1
cwire_timer timer vss 3f $ 20 um of metal 1
cwire_slow slow vss 2f $ 10 um of metal 1
cwire_hold_tail hold_tail vss 1f $ 5 um of metal 1
cwire_hold_mid hold_mid vss 1f $ 5 um of metal 1
cwire_hold_out hold_out vss 1f $ 5 um of metal 1
cwire_clamp_tail clamp_tail vss 1f $ 5 um of metal 1
cwire_clamp_mid clamp_mid vss 1f $ 5 um of metal 1
cwire_clamp_out clamp_out vss 1f $ 5 um of metal 1
cwire_trip_off trip_off vss 2f $ 10 um of metal 1
cwire_trip_mid trip_mid vss 1f $ 5 um of metal 1
cwire_draw_sel draw_sel vss 2f $ 10 um of metal 1
cwire_draw_sel_mid draw_sel_mid vss 1f $ 5 um of metal 1
cwire_source_sel source_sel vss 2f $ 10 um of metal 1
cwire_source_sel_mid source_sel_mid vss 1f $ 5 um of metal 1
cwire_hold_n hold_n vss 1f $ 5 um of metal 1
cwire_held held vss 1f $ 5 um of metal 1
cwire_clamp_n clamp_n vss 1f $ 5 um of metal 1
cwire_free free vss 1f $ 5 um of metal 1
cwire_off off vss 3f $ 20 um of metal 1
cwire_off_mid off_mid vss 1f $ 5 um of metal 1
cwire_on on vss 2f $ 10 um of metal 1
cwire_draw_on draw_on vss 1f $ 5 um of metal 1
cwire_draw_on_mid draw_on_mid vss 1f $ 5 um of metal 1
cwire_source_off source_off vss 1f $ 5 um of metal 1
cwire_source_off_mid source_off_mid vss 1f $ 5 um of metal 1

.ends boost
