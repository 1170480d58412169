.subckt type3 fb inn comp vc
* The substrate is the converter's vss, which this port list does not carry, so
* every rppd body goes to global node 0.

* INPUT BRANCH
xr1 fb inn 0 rppd w=0.5u l=433u b=0 $ 220k, with C3 sets the 70 kHz zero
xr3 fb mid3 0 rppd w=0.5u l=132u b=0 $ 68k, 300 kHz pole
xc3a mid3 inn cap_cmim w=72u l=72u $ 7.8 pF

* FEEDBACK BRANCH
xr2 comp mid2 0 rppd w=0.5u l=1285u b=0 $ 660k, R2/R1 = 3 sets the crossover
xc1a mid2 inn cap_cmim w=100u l=100u $ C1 = 30 pF in two halves, 8 kHz zero
xc1b mid2 inn cap_cmim w=100u l=100u                               $ second half of C1
xc2 comp inn cap_cmim w=18u l=18u $ 0.49 pF, 490 kHz pole

* ISOLATION
xriso comp vc 0 rppd w=0.5u l=195u b=0 $ 100k

* WIRE LOADS
cwire_mid3 mid3 0 3f $ 20 um of metal 2
cwire_mid2 mid2 0 6f $ 40 um of metal 2
.ends type3
