.subckt type3 fb inn comp vc wind
* The substrate is the converter's vss, which this port list does not carry, so
* every resistor body goes to global node 0.

* INPUT BRANCH
xr1 fb inn 0 rhigh w=0.5u l=722.5u b=0 $ 2.34M, integrator with C1
xc3 mid3 fb cap_cmim w=35.3u l=35.3u $ 1.87 pF, second zero with R1 + R3
xr3 mid3 inn 0 rppd w=0.5u l=200u b=0 $ 102k, first pole with C3

* FEEDBACK BRANCH
xr2 inn wind 0 rppd w=0.5u l=5829u b=0 $ 2.96M, mid-band gain R2/R1 = 1.27
xc1a wind comp cap_cmim w=108u l=108u $ C1 = 35 pF in two halves, 1.54 kHz zero
xc1b wind comp cap_cmim w=108u l=108u $ second half of C1
xc2 inn comp cap_cmim w=9.4u l=9.4u $ 0.13 pF, second pole

* ISOLATION
xriso comp vc 0 rppd w=0.5u l=195u b=0 $ 100k

* WIRE LOADS
cwire_mid3 mid3 0 3f $ 20 um of metal 2
cwire_wind wind 0 6f $ 40 um of metal 2
.ends type3
