.subckt uv_comp avin vss fb inn vc ibias iref low high

* BIAS
xpd ibias ibias avin avin sg13_hv_pmos w=4u l=4u $ 10 uA diode from the bias block
xpr iref iref avin avin sg13_hv_pmos w=8u l=20u $ VREF/R diode, long for matching
xpm nb ibias avin avin sg13_hv_pmos w=0.5u l=4u $ 1.25 uA into the nmos reference
xnd nb nb vss vss sg13_hv_nmos w=1u l=4u $ nmos reference diode

* LEVEL SHIFT
* Both inputs see only pmos follower gates. Each follower carries 0.29 of VREF/R through
* 0.77 of a unit of the bias block's 17-unit resistor, so each tap sits
* VREF*0.29*0.77/17 = 15.7 mV above its follower, and the comparators' lag on a slow
* ramp puts the trips near 17.5 mV. While a trip is asserted, 1/8 of that current
* bypasses the resistor of its own branch, which with the same lag gives about 3.5 mV
* of hysteresis.
xia inn_top iref avin avin sg13_hv_pmos w=2u l=20u $ 2.5 uA, long for matching
xib inn_extra iref avin avin sg13_hv_pmos w=0.3u l=20u $ 0.375 uA
xic inn_top high inn_extra avin sg13_hv_pmos w=1u l=0.5u $ through the resistor while high is clear
xid inn_shift high_n inn_extra avin sg13_hv_pmos w=1u l=0.5u $ around it while high is asserted
xri inn_top inn_shift vss rppd w=1u l=20.3u b=0 $ 0.77 unit of the bias block's 17-unit resistor
xfi vss inn inn_shift inn_shift sg13_hv_pmos w=40u l=5u ng=4 $ 0.9 pF of gate, but its source follows inn, so inn sees about 8 fF

xfa fb_top iref avin avin sg13_hv_pmos w=2u l=20u $ 2.5 uA, long for matching
xfb fb_extra iref avin avin sg13_hv_pmos w=0.3u l=20u $ 0.375 uA
xfc fb_top low fb_extra avin sg13_hv_pmos w=1u l=0.5u $ through the resistor while low is clear
xfd fb_shift low_n fb_extra avin sg13_hv_pmos w=1u l=0.5u $ around it while low is asserted
xrf fb_top fb_shift vss rppd w=1u l=20.3u b=0 $ matched to xri
xff vss fb fb_shift fb_shift sg13_hv_pmos w=40u l=5u ng=4 $ matched to xfi

* LOW COMPARATOR
xlt low_tail nb vss vss sg13_hv_nmos w=2.8u l=4u $ 3.5 uA tail
xl1 low_mid inn_shift low_tail vss sg13_hv_nmos w=80u l=4u ng=4 $ 320 um2 for matching
xl2 low_first fb_top low_tail vss sg13_hv_nmos w=80u l=4u ng=4 $ 320 um2 for matching
xl3 low_mid low_mid avin avin sg13_hv_pmos w=2u l=8u $ strong inversion keeps its offset share low
xl4 low_first low_mid avin avin sg13_hv_pmos w=2u l=8u $ matched load
xl5 low_second low_first avin avin sg13_hv_pmos w=1u l=4u $ copy of the load, small for speed
xl6 low_second nb vss vss sg13_hv_nmos w=0.8u l=4u $ 1 uA sink

* HIGH COMPARATOR
xht high_tail nb vss vss sg13_hv_nmos w=2.8u l=4u $ 3.5 uA tail
xh1 high_mid fb_shift high_tail vss sg13_hv_nmos w=80u l=4u ng=4 $ 320 um2 for matching
xh2 high_first inn_top high_tail vss sg13_hv_nmos w=80u l=4u ng=4 $ 320 um2 for matching
xh3 high_mid high_mid avin avin sg13_hv_pmos w=2u l=8u $ strong inversion keeps its offset share low
xh4 high_first high_mid avin avin sg13_hv_pmos w=2u l=8u $ matched load
xh5 high_second high_first avin avin sg13_hv_pmos w=1u l=4u $ copy of the load, small for speed
xh6 high_second nb vss vss sg13_hv_nmos w=0.8u l=4u $ 1 uA sink

* OUTPUTS
xo1 low low_second avin avin sg13_hv_pmos w=2u l=0.5u $ drives the boost's gates
xo2 low low_second vss vss sg13_hv_nmos w=1u l=0.5u
xo3 low_n low avin avin sg13_hv_pmos w=1u l=0.5u
xo4 low_n low vss vss sg13_hv_nmos w=1u l=0.5u
xo5 high high_second avin avin sg13_hv_pmos w=2u l=0.5u $ drives the boost's gates
xo6 high high_second vss vss sg13_hv_nmos w=1u l=0.5u
xo7 high_n high avin avin sg13_hv_pmos w=1u l=0.5u
xo8 high_n high vss vss sg13_hv_nmos w=1u l=0.5u

* PUSH-UP
xpp push iref avin avin sg13_hv_pmos w=2u l=20u $ 2.5 uA of VREF/R, so the push spreads with R alone
xps vc low_n push avin sg13_hv_pmos w=2u l=0.5u $ switch

* WIRE LOADS
cwire_nb nb vss 5f $ 30 um of metal 1
cwire_inn_top inn_top vss 3f $ 20 um of metal 1
cwire_inn_extra inn_extra vss 1f $ 5 um of metal 1
cwire_inn_shift inn_shift vss 5f $ 30 um of metal 1
cwire_fb_top fb_top vss 3f $ 20 um of metal 1
cwire_fb_extra fb_extra vss 1f $ 5 um of metal 1
cwire_fb_shift fb_shift vss 5f $ 30 um of metal 1
cwire_low_tail low_tail vss 3f $ 20 um of metal 1
cwire_low_mid low_mid vss 2f $ 15 um of metal 1
cwire_low_first low_first vss 2f $ 15 um of metal 1
cwire_low_second low_second vss 2f $ 10 um of metal 1
cwire_high_tail high_tail vss 3f $ 20 um of metal 1
cwire_high_mid high_mid vss 2f $ 15 um of metal 1
cwire_high_first high_first vss 2f $ 15 um of metal 1
cwire_high_second high_second vss 2f $ 10 um of metal 1
cwire_low_n low_n vss 2f $ 15 um of metal 1
cwire_high_n high_n vss 2f $ 15 um of metal 1
cwire_push push vss 1f $ 5 um of metal 1

.ends uv_comp
