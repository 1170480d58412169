.subckt driver pvin vss in en gp

* ENABLE GATE
xgate_p_in gate in pvin pvin sg13_hv_pmos w=2u l=0.4u     $ small load on the comparator
xgate_p_en gate en pvin pvin sg13_hv_pmos w=2u l=0.4u              $ same as xgate_p_in
xgate_n_in gate in stack vss sg13_hv_nmos w=2u l=0.45u     $ series pair at twice the unit width
xgate_n_en stack en vss vss sg13_hv_nmos w=2u l=0.45u              $ lower half of the series pair

* TAPERED CHAIN
xstage1 pvin vss gate s1 driver_inv wn=2u wp=5u ngn=1 ngp=1        $ taper 3.5 from the gate
xstage2 pvin vss s1 s2 driver_inv wn=7u wp=18u ngn=1 ngp=2
xstage3 pvin vss s2 s3 driver_inv wn=24u wp=60u ngn=4 ngp=6
xstage4 pvin vss s3 gp driver_inv wn=80u wp=200u ngn=8 ngp=20     $ 5 ns into the switch gate

* WIRE LOADS
cwire_gate gate vss 2f $ 10 um of metal 1
cwire_stack stack vss 1f $ 5 um of metal 1
cwire_s1 s1 vss 5f $ 30 um of metal 1
cwire_s2 s2 vss 10f $ 70 um of metal 2
cwire_s3 s3 vss 20f $ 130 um of metal 2
.ends driver

.subckt driver_inv pvin vss in out wn=1u wp=2u ngn=1 ngp=1
xp out in pvin pvin sg13_hv_pmos w={wp} l=0.4u ng={ngp}            $ width set by each stage
xn out in vss vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}             $ width set by each stage
.ends driver_inv
