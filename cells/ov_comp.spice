.subckt ov_comp avin vss fb vref vc ibias

* BIAS
xpd ibias ibias avin avin sg13_hv_pmos w=4u l=4u $ 10 uA diode from the bias block
xpm nb ibias avin avin sg13_hv_pmos w=1u l=4u $ 2.5 uA into the nmos reference
xnd nb nb vss vss sg13_hv_nmos w=2u l=4u $ nmos reference diode
xnt tail nb vss vss sg13_hv_nmos w=3.2u l=4u $ 4 uA tail

* INPUT PAIR
* The vref device is 4.2 times wider and both run deep in weak inversion, so the pair
* balances only when fb sits n*kT/q*ln(4.2) above vref.
xn1 mid vref tail vss sg13_hv_nmos w=336u l=4u ng=16 $ 4.2:1 pair, weak inversion
xn2 out1 fb tail vss sg13_hv_nmos w=80u l=4u ng=4 $ unit side, 320 um2 for matching

* LOAD
xp2 mid mid avin avin sg13_hv_pmos w=2u l=8u $ strong inversion keeps its offset share low
xp1 out1 mid avin avin sg13_hv_pmos w=2u l=8u $ matched load

* SECOND STAGE
xp3 out2 out1 avin avin sg13_hv_pmos w=2u l=8u $ copy of the load
xn3 out2 nb vss vss sg13_hv_nmos w=1.6u l=4u $ 2 uA sink

* PULL-DOWN
xn5 vc out2 sink vss sg13_hv_nmos w=4u l=0.5u $ switch
xn6 sink nb vss vss sg13_hv_nmos w=24u l=4u $ 30 uA, 12 times the reference

* WIRE LOADS
cwire_nb nb vss 5f $ 30 um of metal 1
cwire_tail tail vss 8f $ 50 um of metal 1
cwire_mid mid vss 3f $ 20 um of metal 1
cwire_out1 out1 vss 3f $ 20 um of metal 1
cwire_out2 out2 vss 2f $ 15 um of metal 1
cwire_sink sink vss 2f $ 10 um of metal 1

.ends ov_comp
