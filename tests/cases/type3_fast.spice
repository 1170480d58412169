.subckt type3 fb inn comp vc wind
* The substrate is the converter's vss, which this port list does not carry, so
* every rppd body goes to global node 0.
* Every resistor is rppd because the ramp's height follows rppd and cmim alone, so
* the loop gain and both zeros spread together over the corners.

* INPUT BRANCH
xr1 fb inn 0 rppd w=0.5u l=104.3u b=0 $ 53.1k, integrator with C1 (R1*C1 6.3 us)
xc3 mid3 fb cap_cmim w=56.2u l=56.2u $ 4.75 pF, second zero near 100 kHz with R1 + R3
xr3 mid3 inn 0 rppd w=0.5u l=40u b=0 $ 20.4k, pole near 1.6 MHz with C3 keeps the ripple at vc low

* FEEDBACK BRANCH
* wind is the boost's node, between R2 and C1.
xr2 inn wind 0 rppd w=0.5u l=543.2u b=0 $ 276k, mid-band gain R2/R1 = 5.2
xc1a wind comp cap_cmim w=99.1u l=99.1u $ C1 = 118 pF in eight units, first zero near 4.9 kHz
xc1b wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc1c wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc1d wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc1e wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc1f wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc1g wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc1h wind comp cap_cmim w=99.1u l=99.1u $ unit of C1
xc2 inn comp cap_cmim w=9.26u l=9.26u $ 0.13 pF, pole above 1 MHz

* ISOLATION
xriso comp vc 0 rppd w=0.5u l=195u b=0 $ 100k, ov_comp's 30 uA sink wins over the amplifier

* WIRE LOADS
cwire_mid3 mid3 0 3f $ 20 um of metal 2
cwire_wind wind 0 12f $ 80 um of metal 2 across the C1 array
.ends type3
