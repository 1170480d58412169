.subckt bias avin vss vref en enable ib_ea ib_ramp ib_pwm ib_ov ib_uv iref_ss iref_uv

* EN BUFFER
xpe1 enb en avin avin sg13_hv_pmos w=1u l=0.5u
xne1 enb en vss vss sg13_hv_nmos w=1u l=0.5u
xpe2 on enb avin avin sg13_hv_pmos w=1u l=0.5u
xne2 on enb vss vss sg13_hv_nmos w=1u l=0.5u

* BETA MULTIPLIER
xm1 nbias nbias vss vss sg13_hv_nmos w=4u l=4u $ 5 uA diode
xm2 pd nbias rs vss sg13_hv_nmos w=16u l=4u ng=4 $ 4 times xm1
xrs rs vss vss rppd w=1u l=105u b=0 $ sets 5 uA
xp1 nbias pd avin avin sg13_hv_pmos w=4u l=4u                      $ 1:1 pmos mirror, 4 um long for matching
xp2 pd pd avin avin sg13_hv_pmos w=4u l=4u                         $ diode side of the mirror

* Held in its zero state while en is low, so every start goes through the start-up branch.
xoff1 nbias enb vss vss sg13_hv_nmos w=1u l=0.5u $ off switch
xoff2 pd on avin avin sg13_hv_pmos w=1u l=0.5u $ off switch

* START-UP
xsu1 kick enb avin avin sg13_hv_pmos w=0.5u l=40u $ weak pull-up, about 0.2 uA
xsu2 kick nbias vss vss sg13_hv_nmos w=2u l=1u $ releases the kick once current flows
xsu3 pd kick vss vss sg13_hv_nmos w=2u l=1u $ pulls the mirror on
xsu4 kick enb vss vss sg13_hv_nmos w=1u l=0.5u $ no kick while disabled

* BIAS SINKS
xib1 ib_ea nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA
xib2 ib_ramp nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA
xib3 ib_pwm nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA
xib4 ib_ov nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA
xib5 ib_uv nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA

* VREF/R AMPLIFIER
xat atail nbias vss vss sg13_hv_nmos w=2u l=4u $ 2.5 uA tail
xa1 amid vref atail vss sg13_hv_nmos w=8u l=2u                     $ input pair, wide for a low offset
xa2 gate force atail vss sg13_hv_nmos w=8u l=2u                    $ matched to xa1
xa3 amid amid avin avin sg13_hv_pmos w=2u l=4u                     $ mirror load, long for matching
xa4 gate amid avin avin sg13_hv_pmos w=2u l=4u                     $ matched to xa3
xcc gate vss cap_cmim w=20u l=20u $ 0.6 pF dominant pole
xpass pr gate force vss sg13_hv_nmos w=8u l=1u $ follower
xoffa gate enb vss vss sg13_hv_nmos w=1u l=0.5u $ off switch

* VREF/R RESISTOR
* Seventeen equal units of 26.5 um give about 120 kohm and 10 uA. The undervoltage
* comparator's offset resistor is drawn from the same unit.
xrr1 force r1 vss rppd w=1u l=26.5u b=0
xrr2 r1 r2 vss rppd w=1u l=26.5u b=0
xrr3 r2 r3 vss rppd w=1u l=26.5u b=0
xrr4 r3 r4 vss rppd w=1u l=26.5u b=0
xrr5 r4 r5 vss rppd w=1u l=26.5u b=0
xrr6 r5 r6 vss rppd w=1u l=26.5u b=0
xrr7 r6 r7 vss rppd w=1u l=26.5u b=0
xrr8 r7 r8 vss rppd w=1u l=26.5u b=0
xrr9 r8 r9 vss rppd w=1u l=26.5u b=0
xrr10 r9 r10 vss rppd w=1u l=26.5u b=0
xrr11 r10 r11 vss rppd w=1u l=26.5u b=0
xrr12 r11 r12 vss rppd w=1u l=26.5u b=0
xrr13 r12 r13 vss rppd w=1u l=26.5u b=0
xrr14 r13 r14 vss rppd w=1u l=26.5u b=0
xrr15 r14 r15 vss rppd w=1u l=26.5u b=0
xrr16 r15 r16 vss rppd w=1u l=26.5u b=0
xrr17 r16 vss vss rppd w=1u l=26.5u b=0

* VREF/R MIRRORS
xpr pr pr avin avin sg13_hv_pmos w=8u l=4u ng=2 $ 10 uA diode
xpr2 nr pr avin avin sg13_hv_pmos w=4u l=4u $ 5 uA
xnr nr nr vss vss sg13_hv_nmos w=4u l=4u $ 5 uA diode
xis1 iref_ss nr vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA
xis2 iref_uv nr vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 10 uA

* UVLO DIVIDER
* 20 units over 16 put the tap at 1.2 V for 2.7 V. Shorting two upper units while
* enabled moves the falling threshold to 2.55 V.
xd1 avin d1 vss rppd w=0.5u l=40u b=0
xd2 d1 d2 vss rppd w=0.5u l=40u b=0
xd3 d2 d3 vss rppd w=0.5u l=40u b=0
xd4 d3 d4 vss rppd w=0.5u l=40u b=0
xd5 d4 d5 vss rppd w=0.5u l=40u b=0
xd6 d5 d6 vss rppd w=0.5u l=40u b=0
xd7 d6 d7 vss rppd w=0.5u l=40u b=0
xd8 d7 d8 vss rppd w=0.5u l=40u b=0
xd9 d8 d9 vss rppd w=0.5u l=40u b=0
xd10 d9 d10 vss rppd w=0.5u l=40u b=0
xd11 d10 d11 vss rppd w=0.5u l=40u b=0
xd12 d11 d12 vss rppd w=0.5u l=40u b=0
xd13 d12 d13 vss rppd w=0.5u l=40u b=0
xd14 d13 d14 vss rppd w=0.5u l=40u b=0
xd15 d14 d15 vss rppd w=0.5u l=40u b=0
xd16 d15 d16 vss rppd w=0.5u l=40u b=0
xd17 d16 d17 vss rppd w=0.5u l=40u b=0
xd18 d17 d18 vss rppd w=0.5u l=40u b=0
xd19 d18 d19 vss rppd w=0.5u l=40u b=0
xd20 d19 tap vss rppd w=0.5u l=40u b=0
xd21 tap t1 vss rppd w=0.5u l=40u b=0
xd22 t1 t2 vss rppd w=0.5u l=40u b=0
xd23 t2 t3 vss rppd w=0.5u l=40u b=0
xd24 t3 t4 vss rppd w=0.5u l=40u b=0
xd25 t4 t5 vss rppd w=0.5u l=40u b=0
xd26 t5 t6 vss rppd w=0.5u l=40u b=0
xd27 t6 t7 vss rppd w=0.5u l=40u b=0
xd28 t7 t8 vss rppd w=0.5u l=40u b=0
xd29 t8 t9 vss rppd w=0.5u l=40u b=0
xd30 t9 t10 vss rppd w=0.5u l=40u b=0
xd31 t10 t11 vss rppd w=0.5u l=40u b=0
xd32 t11 t12 vss rppd w=0.5u l=40u b=0
xd33 t12 t13 vss rppd w=0.5u l=40u b=0
xd34 t13 t14 vss rppd w=0.5u l=40u b=0
xd35 t14 t15 vss rppd w=0.5u l=40u b=0
xd36 t15 vss vss rppd w=0.5u l=40u b=0
xhys d18 supply_ok tap vss sg13_hv_nmos w=2u l=0.5u $ hysteresis switch

* UVLO COMPARATOR
xut utail nbias vss vss sg13_hv_nmos w=2u l=4u $ 2.5 uA tail
xu1 umid tap utail vss sg13_hv_nmos w=8u l=2u                      $ input pair, wide for a low offset
xu2 uout vref utail vss sg13_hv_nmos w=8u l=2u                     $ matched to xu1
xu3 umid umid avin avin sg13_hv_pmos w=2u l=4u                     $ mirror load, long for matching
xu4 uout umid avin avin sg13_hv_pmos w=2u l=4u                     $ matched to xu3
xu5 ulow uout avin avin sg13_hv_pmos w=2u l=4u $ second stage
xu6 ulow nbias vss vss sg13_hv_nmos w=0.8u l=4u $ 1 uA sink
xu7 supply_ok ulow avin avin sg13_hv_pmos w=1u l=0.5u
xu8 supply_ok ulow vss vss sg13_hv_nmos w=1u l=0.5u

* BIAS GOOD
* The multiplier's own copy is held against 60% of the VREF/R current.
xg1 gsense pd avin avin sg13_hv_pmos w=2u l=4u $ multiplier copy, 2.5 uA
xg2 gsense nr vss vss sg13_hv_nmos w=1.2u l=4u $ 1.5 uA threshold
xg0 gsense enb vss vss sg13_hv_nmos w=1u l=0.5u $ held low while disabled
xg3 gnot gsense avin avin sg13_hv_pmos w=1u l=0.5u
xg4 gnot gsense vss vss sg13_hv_nmos w=1u l=0.5u
xg5 good gnot avin avin sg13_hv_pmos w=1u l=0.5u
xg6 good gnot vss vss sg13_hv_nmos w=1u l=0.5u

* SETTLING DELAY
xrd good delay vss rppd w=0.5u l=1500u b=0 $ about 780 kohm
xcd delay vss cap_cmim w=60u l=60u $ 5.4 pF, RC near 4 us
xrst delay gnot vss vss sg13_hv_nmos w=2u l=0.5u $ fast reset when the bias drops
xdl1 delayb delay avin avin sg13_hv_pmos w=1u l=0.5u
xdl2 delayb delay vss vss sg13_hv_nmos w=1u l=0.5u
xdl3 settled delayb avin avin sg13_hv_pmos w=1u l=0.5u
xdl4 settled delayb vss vss sg13_hv_nmos w=1u l=0.5u

* ENABLE GATE
xna1 nand on avin avin sg13_hv_pmos w=1u l=0.5u
xna2 nand supply_ok avin avin sg13_hv_pmos w=1u l=0.5u
xna3 nand settled avin avin sg13_hv_pmos w=1u l=0.5u
xna4 nand on s1 vss sg13_hv_nmos w=3u l=0.5u                       $ three in series at three times the unit width
xna5 s1 supply_ok s2 vss sg13_hv_nmos w=3u l=0.5u                  $ series stack
xna6 s2 settled vss vss sg13_hv_nmos w=3u l=0.5u                   $ series stack
xen1 enable nand avin avin sg13_hv_pmos w=4u l=0.5u $ drives three gate loads
xen2 enable nand vss vss sg13_hv_nmos w=2u l=0.5u                  $ half of xen1 for equal edges

* WIRE LOADS
cwire_enb enb vss 12f $ 80 um of metal 2
cwire_on on vss 9f $ 60 um of metal 2

cwire_nbias nbias vss 15f $ 100 um of metal 2
cwire_pd pd vss 6f $ 40 um of metal 1
cwire_rs rs vss 2f $ 10 um of metal 1
cwire_kick kick vss 2f $ 15 um of metal 1

cwire_atail atail vss 2f $ 10 um of metal 1
cwire_amid amid vss 2f $ 15 um of metal 1
cwire_gate gate vss 3f $ 20 um of metal 1
cwire_force force vss 3f $ 20 um of metal 1
cwire_pr pr vss 2f $ 15 um of metal 1
cwire_nr nr vss 6f $ 40 um of metal 1

cwire_r1 r1 vss 1f $ 5 um of metal 1
cwire_r2 r2 vss 1f $ 5 um of metal 1
cwire_r3 r3 vss 1f $ 5 um of metal 1
cwire_r4 r4 vss 1f $ 5 um of metal 1
cwire_r5 r5 vss 1f $ 5 um of metal 1
cwire_r6 r6 vss 1f $ 5 um of metal 1
cwire_r7 r7 vss 1f $ 5 um of metal 1
cwire_r8 r8 vss 1f $ 5 um of metal 1
cwire_r9 r9 vss 1f $ 5 um of metal 1
cwire_r10 r10 vss 1f $ 5 um of metal 1
cwire_r11 r11 vss 1f $ 5 um of metal 1
cwire_r12 r12 vss 1f $ 5 um of metal 1
cwire_r13 r13 vss 1f $ 5 um of metal 1
cwire_r14 r14 vss 1f $ 5 um of metal 1
cwire_r15 r15 vss 1f $ 5 um of metal 1
cwire_r16 r16 vss 1f $ 5 um of metal 1

cwire_d1 d1 vss 1f $ 5 um of metal 1
cwire_d2 d2 vss 1f $ 5 um of metal 1
cwire_d3 d3 vss 1f $ 5 um of metal 1
cwire_d4 d4 vss 1f $ 5 um of metal 1
cwire_d5 d5 vss 1f $ 5 um of metal 1
cwire_d6 d6 vss 1f $ 5 um of metal 1
cwire_d7 d7 vss 1f $ 5 um of metal 1
cwire_d8 d8 vss 1f $ 5 um of metal 1
cwire_d9 d9 vss 1f $ 5 um of metal 1
cwire_d10 d10 vss 1f $ 5 um of metal 1
cwire_d11 d11 vss 1f $ 5 um of metal 1
cwire_d12 d12 vss 1f $ 5 um of metal 1
cwire_d13 d13 vss 1f $ 5 um of metal 1
cwire_d14 d14 vss 1f $ 5 um of metal 1
cwire_d15 d15 vss 1f $ 5 um of metal 1
cwire_d16 d16 vss 1f $ 5 um of metal 1
cwire_d17 d17 vss 1f $ 5 um of metal 1
cwire_d18 d18 vss 2f $ 15 um of metal 1
cwire_d19 d19 vss 1f $ 5 um of metal 1
cwire_tap tap vss 3f $ 20 um of metal 1
cwire_t1 t1 vss 1f $ 5 um of metal 1
cwire_t2 t2 vss 1f $ 5 um of metal 1
cwire_t3 t3 vss 1f $ 5 um of metal 1
cwire_t4 t4 vss 1f $ 5 um of metal 1
cwire_t5 t5 vss 1f $ 5 um of metal 1
cwire_t6 t6 vss 1f $ 5 um of metal 1
cwire_t7 t7 vss 1f $ 5 um of metal 1
cwire_t8 t8 vss 1f $ 5 um of metal 1
cwire_t9 t9 vss 1f $ 5 um of metal 1
cwire_t10 t10 vss 1f $ 5 um of metal 1
cwire_t11 t11 vss 1f $ 5 um of metal 1
cwire_t12 t12 vss 1f $ 5 um of metal 1
cwire_t13 t13 vss 1f $ 5 um of metal 1
cwire_t14 t14 vss 1f $ 5 um of metal 1
cwire_t15 t15 vss 1f $ 5 um of metal 1

cwire_utail utail vss 2f $ 10 um of metal 1
cwire_umid umid vss 2f $ 15 um of metal 1
cwire_uout uout vss 2f $ 15 um of metal 1
cwire_ulow ulow vss 2f $ 15 um of metal 1
cwire_supply_ok supply_ok vss 9f $ 60 um of metal 2

cwire_gsense gsense vss 2f $ 15 um of metal 1
cwire_gnot gnot vss 3f $ 20 um of metal 1
cwire_good good vss 2f $ 10 um of metal 1
cwire_delay delay vss 3f $ 20 um of metal 1
cwire_delayb delayb vss 2f $ 10 um of metal 1
cwire_settled settled vss 2f $ 15 um of metal 1

cwire_nand nand vss 2f $ 15 um of metal 1
cwire_s1 s1 vss 1f $ 5 um of metal 1
cwire_s2 s2 vss 1f $ 5 um of metal 1

.ends bias
