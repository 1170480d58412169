.subckt pwm_comp avin vss inp inn out ibias

* BIAS
xbias ibias ibias avin avin sg13_hv_pmos w=4u l=2u ng=1            $ 10 uA from the bias block
xtail tail ibias avin avin sg13_hv_pmos w=16u l=2u ng=4            $ 40 uA tail
xload2 stage2 ibias avin avin sg13_hv_pmos w=8u l=2u ng=2          $ 20 uA second stage

* INPUT PAIR
* Bulks go to the tail so that 1.6 V inputs keep 0.5 V across the tail at 3.0 V.
xpair_p side_p inp tail tail sg13_hv_pmos w=40u l=0.5u ng=4        $ wide and short for speed at 40 uA
xpair_n side_n inn tail tail sg13_hv_pmos w=40u l=0.5u ng=4        $ matched to xpair_p
xmirror_d side_p side_p vss vss sg13_hv_nmos w=4u l=1u ng=1        $ 20 uA each side
xmirror_o side_n side_p vss vss sg13_hv_nmos w=4u l=1u ng=1        $ matched to xmirror_d

* GAIN STAGE
xgain stage2 side_n vss vss sg13_hv_nmos w=4u l=1u ng=1            $ same density as the mirror

* OUTPUT BUFFER
xbuf1 avin vss stage2 b1 pwm_comp_inv wn=1u wp=2u
xbuf2 avin vss b1 b2 pwm_comp_inv wn=2u wp=4u
xbuf3 avin vss b2 out pwm_comp_inv wn=4u wp=8u

* WIRE LOADS
cwire_tail tail vss 3f $ 20 um of metal 1
cwire_side_p side_p vss 2f $ 15 um of metal 1
cwire_side_n side_n vss 2f $ 15 um of metal 1
cwire_stage2 stage2 vss 2f $ 15 um of metal 1
cwire_b1 b1 vss 2f $ 10 um of metal 1
cwire_b2 b2 vss 2f $ 15 um of metal 1
.ends pwm_comp

.subckt pwm_comp_inv avin vss in out wn=1u wp=2u
xp out in avin avin sg13_hv_pmos w={wp} l=0.4u                     $ width set by each stage
xn out in vss vss sg13_hv_nmos w={wn} l=0.45u                      $ width set by each stage
.ends pwm_comp_inv
