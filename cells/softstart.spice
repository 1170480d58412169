.subckt softstart avin vss en fb iref ss

* EN INVERTER
xpe enb en avin avin sg13_hv_pmos w=1u l=0.5u
xne enb en vss vss sg13_hv_nmos w=1u l=0.5u

* VREF/R MIRRORS
xpd iref iref avin avin sg13_hv_pmos w=40u l=10u ng=4 $ 10 uA diode from the bias block
xpc ss iref avin avin sg13_hv_pmos w=2u l=10u $ 0.5 uA charging current
xpn nb iref avin avin sg13_hv_pmos w=2u l=10u $ 0.5 uA into the nmos reference
xnd nb nb vss vss sg13_hv_nmos w=1u l=10u $ nmos reference diode

* CAPACITOR AND RESET
xc1 ss vss cap_cmim w=101u l=101u $ two halves of 31 pF, 70 us to 1.2 V
xc2 ss vss cap_cmim w=101u l=101u                                  $ second half
xrst ss enb vss vss sg13_hv_nmos w=2u l=0.5u $ discharges ss while en is low

* CLAMP
* A pmos pair compares ss with fb directly, so fb only sees a pmos gate and the
* stack is one source-gate drop above ss, which fits a 3.0 V supply at -40 C. The
* resistor in the fb side's source sets the clamp's offset as a VREF/R current
* through rppd, which tracks the reference resistor over corners and temperature.
* ss is pulled down once the fb side carries more than half the tail: at the clamp
* it carries 2.25 uA (0.25 uA excess, doubled, cancels the 0.5 uA charge), so ss
* settles near fb + 2.25 uA * 170 kohm + 9 mV of pair imbalance, about 0.39 V.
xpt tail iref avin avin sg13_hv_pmos w=16u l=10u $ 4 uA tail, 8 times the charging current
xrd tail deg vss rppd w=0.5u l=265u b=0 $ about 170 kohm, 383 mV at 2.25 uA
xca sense fb deg deg sg13_hv_pmos w=20u l=2u $ fb side, weak inversion for a small source-gate drop
xcb vss ss tail tail sg13_hv_pmos w=20u l=2u $ ss side, matched to xca
xno sense nb vss vss sg13_hv_nmos w=4u l=10u $ 2 uA sink, half the tail
xnk sense sense vss vss sg13_hv_nmos w=1u l=10u $ takes only the excess
xnc ss sense vss vss sg13_hv_nmos w=2u l=10u $ twice the excess out of ss

* WIRE LOADS
cwire_enb enb vss 2f $ 15 um of metal 1
cwire_nb nb vss 3f $ 20 um of metal 1
cwire_tail tail vss 2f $ 15 um of metal 1
cwire_deg deg vss 2f $ 10 um of metal 1
cwire_sense sense vss 2f $ 15 um of metal 1

.ends softstart
