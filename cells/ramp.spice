.subckt ramp avin vss clk fsel en ibias ramp

* FEEDFORWARD REFERENCE
xref_diode pbias pbias avin avin sg13_hv_pmos w=40u l=2u ng=20     $ 20 unit fingers
xref_res pbias vss vss rppd w=0.5u l=460u b=0                      $ (VIN - Vsg)/R, 10 uA at 3.3 V

* CHARGING MIRROR
xcharge ramp pbias avin avin sg13_hv_pmos w=40u l=2u ng=20         $ 1 MHz branch, 20 fingers
xfast fast pbias avin avin sg13_hv_pmos w=42u l=2u ng=21           $ 21 fingers, total 2.05x at 2 MHz
xfast_switch top fsel_n fast avin sg13_hv_pmos w=4u l=0.4u         $ switches the FSEL branch, minimum length
xcap top vss cap_cmim w=80u l=80u                                  $ 9.6 pF, Vp 1.0 V at 3.3 V

* VALLEY
* Only the 1 MHz branch runs through the pedestal resistor, so the valley stays at
* I*R at both clocks while the capacitor itself is reset hard to ground.
xpedestal ramp top vss rppd w=0.5u l=86u b=0                       $ 45 kohm, 0.45 V at 10 uA

* FSEL INPUT
xfsel_inv avin vss fsel fsel_n ramp_inv wn=1u wp=2u

* RESET SWITCH
xbias ibias ibias avin avin sg13_hv_pmos w=4u l=2u                 $ bias block load, not mirrored
xreset top reset vss vss sg13_hv_nmos w=40u l=0.45u ng=8           $ 10 pF emptied in a few ns

* RESET ONE-SHOT
xclk_inv avin vss clk clk_n ramp_inv wn=1u wp=2u
xclk_buf avin vss clk_n clk_d ramp_inv wn=1u wp=2u
xdelay_res clk_n delay vss rppd w=0.5u l=96u b=0                   $ 50 kohm
xdelay_cap delay vss cap_cmim w=20.5u l=20.5u                      $ 0.63 pF, 0.69 RC near 22 ns
xdelay_inv avin vss delay delay_n ramp_inv wn=1u wp=2u
xdelay_buf avin vss delay_n delay_d ramp_inv wn=1u wp=2u
xgate_p1 reset_n clk_d avin avin sg13_hv_pmos w=2u l=0.4u          $ NAND3 pull-ups
xgate_p2 reset_n delay_d avin avin sg13_hv_pmos w=2u l=0.4u        $ NAND3 pull-up
xgate_p3 reset_n en avin avin sg13_hv_pmos w=2u l=0.4u            $ en low blocks the reset, ramp rises to its top
xgate_n1 reset_n clk_d stack1 vss sg13_hv_nmos w=3u l=0.45u        $ three in series, 1.5 times wider
xgate_n2 stack1 delay_d stack2 vss sg13_hv_nmos w=3u l=0.45u       $ series stack
xgate_n3 stack2 en vss vss sg13_hv_nmos w=3u l=0.45u               $ series stack
xreset_drv avin vss reset_n reset ramp_inv wn=8u wp=16u

* WIRE LOADS
cwire_pbias pbias vss 8f $ 50 um of metal 2
cwire_fast fast vss 2f $ 10 um of metal 1
cwire_top top vss 6f $ 40 um of metal 2
cwire_fsel_n fsel_n vss 3f $ 20 um of metal 1
cwire_reset reset vss 9f $ 60 um of metal 2

cwire_clk_n clk_n vss 6f $ 40 um of metal 1
cwire_clk_d clk_d vss 6f $ 40 um of metal 1
* The wire adds under 1% to xdelay_cap, which sets the one-shot width.
cwire_delay delay vss 5f $ 30 um of metal 1
cwire_delay_n delay_n vss 5f $ 30 um of metal 1
cwire_delay_d delay_d vss 6f $ 40 um of metal 1
cwire_reset_n reset_n vss 5f $ 30 um of metal 1
cwire_stack1 stack1 vss 1f $ 5 um of metal 1
cwire_stack2 stack2 vss 1f $ 5 um of metal 1
.ends ramp

.subckt ramp_inv avin vss in out wn=1u wp=2u
xp out in avin avin sg13_hv_pmos w={wp} l=0.4u                     $ width set by each stage
xn out in vss vss sg13_hv_nmos w={wn} l=0.45u                      $ width set by each stage
.ends ramp_inv
