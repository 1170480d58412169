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

* CLAMP LEVEL SHIFT
* fb only sees a pmos gate. Its follower carries 1.5 uA through 150 kohm, which
* places the clamp near fb + 0.35 V. A lower clamp leaves the amplifier's soft-start
* device conducting in steady state and pulls the output low.
xpf1 shift_fb iref avin avin sg13_hv_pmos w=6u l=10u $ 1.5 uA
xpf2 shift_ss iref avin avin sg13_hv_pmos w=2u l=10u $ 0.5 uA
xrf shift_fb offset vss rppd w=0.5u l=290u b=0 $ 225 mV at 1.5 uA
xff vss fb offset offset sg13_hv_pmos w=10u l=2u $ follower
xfs vss ss shift_ss shift_ss sg13_hv_pmos w=10u l=2u $ follower

* CLAMP
xpt tail iref avin avin sg13_hv_pmos w=4u l=10u $ 1 uA tail
xca sense shift_fb tail tail sg13_hv_pmos w=10u l=2u               $ clamp pair, equal to the followers
xcb vss shift_ss tail tail sg13_hv_pmos w=10u l=2u                 $ matched to xca
xno sense nb vss vss sg13_hv_nmos w=1u l=10u $ 0.5 uA offset sink
xnk sense sense vss vss sg13_hv_nmos w=1u l=10u $ takes only the excess
xnc ss sense vss vss sg13_hv_nmos w=2u l=10u $ twice the excess out of ss

.ends softstart
