.subckt ea avin vss inp inss inn out ibias peak

* BIAS
xmb ibias ibias avin avin sg13_hv_pmos w=8u l=4u ng=2 $ 10 uA reference diode
xmtail tail ibias avin avin sg13_hv_pmos w=32u l=4u ng=8 $ 40 uA tail
xmload out ibias avin avin sg13_hv_pmos w=64u l=4u ng=16 $ 80 uA second-stage load

* INPUT PAIR
* Both non-inverting devices share the tail, so the lower of inp and inss steers the pair.
xm1a left inp tail tail sg13_hv_pmos w=160u l=2u ng=16 $ wide for offset and a sharp hand-over
xm1b left inss tail tail sg13_hv_pmos w=160u l=2u ng=16 $ soft-start input
xm2 right inn tail tail sg13_hv_pmos w=160u l=2u ng=16 $ inverting input

* MIRROR LOAD
xm3 left right vss vss sg13_hv_nmos w=10u l=4u ng=2 $ long for offset
xm4 right right vss vss sg13_hv_nmos w=10u l=4u ng=2 $ diode on the inverting side

* SECOND STAGE
xm6 out left vss vss sg13_hv_nmos w=40u l=4u ng=8 $ 4x mirror density, 80 uA

* COMPENSATION
xrz left zc vss rppd w=1u l=20u b=0 $ 5.2k nulling resistor
xcc zc out cap_cmim w=45u l=45u $ 3 pF Miller

* OUTPUT CLAMP
* A pmos pair compares out with the ramp's peak replica. The out side's current is
* mirrored into the peak side's drain, so only the excess of the peak side reaches
* the sink diode. Below the peak that excess is zero and the diode is starved, so the
* clamp draws nothing from out and leaves the gain alone even 50 mV under the peak.
* Above it, sixteen times the excess is pulled from out, and out settles where that
* matches the 80 uA load, near 0.1 V above the peak at every corner.
xclamp_tail clamp_tail ibias avin avin sg13_hv_pmos w=8u l=4u ng=2 $ 10 uA, matched to xmb
* The pair's wells sit on avin. On the tail, the off device's gate oxide would tie
* peak, a held node, to a tail that follows out, and drag the replica along.
xclamp_out dump out clamp_tail avin sg13_hv_pmos w=10u l=1u ng=2 $ weak inversion for a sharp hand-over
xclamp_peak sense peak clamp_tail avin sg13_hv_pmos w=10u l=1u ng=2 $ matched to xclamp_out, small gate on peak
xclamp_dump dump dump vss vss sg13_hv_nmos w=2u l=1u $ out side's diode
xclamp_copy sense dump vss vss sg13_hv_nmos w=2u l=1u $ takes the out side's share from sense
xclamp_diode sense sense vss vss sg13_hv_nmos w=2u l=1u $ carries only the excess
xclamp_sink out sense vss vss sg13_hv_nmos w=32u l=1u ng=16 $ sixteen units, 80 uA at 5 uA of excess

* WIRE LOADS
cwire_tail tail vss 9f $ 60 um of metal 2
cwire_left left vss 9f $ 60 um of metal 2
cwire_right right vss 6f $ 40 um of metal 1
cwire_zc zc vss 2f $ 10 um of metal 1
cwire_clamp_tail clamp_tail vss 3f $ 20 um of metal 1
cwire_dump dump vss 2f $ 10 um of metal 1
cwire_sense sense vss 3f $ 20 um of metal 1
.ends ea
