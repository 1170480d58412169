.subckt ea avin vss inp inss inn out ibias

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
* The clamp gate follows a fixed fraction of avin because the ramp peak does.
xrtop avin tap vss rhigh w=0.5u l=300u b=0 $ 0.82 M, only the ratio matters
xrbot tap vss vss rhigh w=0.5u l=90u b=0 $ 0.25 M, tap near 0.23 avin
xmclamp vss tap out out sg13_hv_pmos w=20u l=0.5u ng=4 $ sinks the load current above the clamp

* WIRE LOADS
cwire_tail tail vss 9f $ 60 um of metal 2
cwire_left left vss 9f $ 60 um of metal 2
cwire_right right vss 6f $ 40 um of metal 1
cwire_zc zc vss 2f $ 10 um of metal 1
cwire_tap tap vss 3f $ 20 um of metal 1
.ends ea
