.subckt uv_comp avin vss fb vref vc ibias iref

* BIAS
xpd ibias ibias avin avin sg13_hv_pmos w=4u l=4u $ 10 uA diode from the bias block
xpr iref iref avin avin sg13_hv_pmos w=8u l=20u $ VREF/R diode, long for matching
xpm nb ibias avin avin sg13_hv_pmos w=1u l=4u $ 2.5 uA into the nmos reference
xnd nb nb vss vss sg13_hv_nmos w=2u l=4u $ nmos reference diode
xnt tail nb vss vss sg13_hv_nmos w=3.2u l=4u $ 4 uA tail

* LEVEL SHIFT
* Both inputs see only pmos gates. The fb follower carries VREF/R/4 through 0.93 of a unit of
* the bias block's resistor, so the trip sits VREF*0.93/(4*17) = 16.4 mV below vref at DC.
xpa shifta iref avin avin sg13_hv_pmos w=2u l=20u $ VREF/R/4, long for matching
xpb top iref avin avin sg13_hv_pmos w=2u l=20u $ VREF/R/4, long for matching
xfa vss vref shifta shifta sg13_hv_pmos w=40u l=5u ng=4 $ follower, 200 um2
xfb vss fb shiftb shiftb sg13_hv_pmos w=40u l=5u ng=4 $ follower, 200 um2
xrs top shiftb vss rppd w=1u l=24.6u b=0 $ 0.93 unit of the bias block's 17-unit resistor

* COMPARATOR
xn1 mid shifta tail vss sg13_hv_nmos w=80u l=5u ng=4 $ 400 um2 for matching
xn2 out1 top tail vss sg13_hv_nmos w=80u l=5u ng=4 $ 400 um2 for matching
xp1 mid mid avin avin sg13_hv_pmos w=2u l=8u $ strong inversion keeps its offset share low
xp2 out1 mid avin avin sg13_hv_pmos w=2u l=8u $ matched load

* SECOND STAGE
xp3 out2 out1 avin avin sg13_hv_pmos w=2u l=8u $ copy of the load
xn3 out2 nb vss vss sg13_hv_nmos w=1.6u l=4u $ 2 uA sink

* PUSH-UP
xpp source ibias avin avin sg13_hv_pmos w=1u l=4u $ 2.5 uA, bounded
xps vc out2 source avin sg13_hv_pmos w=2u l=0.5u $ switch

* WIRE LOADS
cwire_nb nb vss 5f $ 30 um of metal 1
cwire_tail tail vss 5f $ 30 um of metal 1
cwire_shifta shifta vss 3f $ 20 um of metal 1
cwire_top top vss 3f $ 20 um of metal 1
cwire_shiftb shiftb vss 2f $ 10 um of metal 1
cwire_mid mid vss 2f $ 15 um of metal 1
cwire_out1 out1 vss 2f $ 15 um of metal 1
cwire_out2 out2 vss 2f $ 15 um of metal 1
cwire_source source vss 1f $ 5 um of metal 1

.ends uv_comp
