.subckt katydid_buck pvin avin vss vref clk en fsel lx fb

* BIAS AND SEQUENCING
xbias avin vss vref en enable ib_ea ib_ramp ib_pwm ib_ov ib_uv iref_ss iref_uv bias
xsoftstart avin vss enable fb iref_ss ss softstart

* LOOP
xea avin vss vref ss inn comp ib_ea ea
xnetwork fb inn comp vc type3
xov avin vss fb vref vc ib_ov ov_comp
xuv avin vss fb vref vc ib_uv iref_uv uv_comp

* MODULATOR AND POWER STAGE
xramp avin vss clk fsel enable ib_ramp ramp ramp
xpwm avin vss vc ramp pwm ib_pwm pwm_comp
xdriver pvin vss pwm enable gp driver
xswitch pvin gp lx power_switch

* WIRE LOADS
* Estimated from the floorplan: vc and ramp cross the controller (about 300 um of
* metal 2), gp runs along the switch array, lx and fb run to their pads.
cwire_vc vc vss 40f
cwire_ramp ramp vss 40f
cwire_gp gp vss 200f
cwire_lx lx vss 300f
cwire_fb fb vss 150f

cwire_vref vref vss 40f $ 300 um of metal 2
cwire_en en vss 15f $ 100 um of metal 2
cwire_clk clk vss 20f $ 150 um of metal 2
cwire_fsel fsel vss 20f $ 150 um of metal 2

cwire_enable enable vss 40f $ 300 um of metal 2
cwire_ib_ea ib_ea vss 20f $ 150 um of metal 2
cwire_ib_ramp ib_ramp vss 25f $ 200 um of metal 2
cwire_ib_pwm ib_pwm vss 25f $ 200 um of metal 2
cwire_ib_ov ib_ov vss 20f $ 150 um of metal 2
cwire_ib_uv ib_uv vss 20f $ 150 um of metal 2
cwire_iref_ss iref_ss vss 15f $ 100 um of metal 2
cwire_iref_uv iref_uv vss 20f $ 150 um of metal 2

cwire_ss ss vss 15f $ 100 um of metal 2
cwire_inn inn vss 8f $ 50 um of metal 2
cwire_comp comp vss 8f $ 50 um of metal 2
cwire_pwm pwm vss 25f $ 200 um of metal 2
.ends katydid_buck
