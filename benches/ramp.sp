ramp height at both clocks
vsupply supply 0 {vdd}
ravin supply avin 0.1
cavin avin 0 4.7u
ven en_src 0 pwl(0 0 200n 0 205n {vdd})
ren en_src en 50

* 1 MHZ, FSEL LOW
vclk_1 clk_1_src 0 pulse(0 {vdd} 300n 5n 5n 495n 1u)
rclk_1 clk_1_src clk_1 50
vfsel_1 fsel_1_src 0 0
rfsel_1 fsel_1_src fsel_1 50
xramp_1 avin 0 clk_1 fsel_1 en ib_1 ramp_1 ramp
ib_1 ib_1 0 10u
cwire_1 ramp_1 0 30f
xload_1 avin 0 vc ramp_1 out_1 ib_load_1 pwm_comp
ib_load_1 ib_load_1 0 10u

* 2 MHZ, FSEL HIGH
vclk_2 clk_2_src 0 pulse(0 {vdd} 300n 5n 5n 245n 500n)
rclk_2 clk_2_src clk_2 50
vfsel_2 fsel_2_src 0 {vdd}
rfsel_2 fsel_2_src fsel_2 50
xramp_2 avin 0 clk_2 fsel_2 en ib_2 ramp_2 ramp
ib_2 ib_2 0 10u
cwire_2 ramp_2 0 30f
xload_2 avin 0 vc ramp_2 out_2 ib_load_2 pwm_comp
ib_load_2 ib_load_2 0 10u

vvc vc 0 0.2

.control
save v(ramp_1) v(ramp_2) v(xramp_1.reset) v(xramp_2.reset) v(avin) i(vsupply)
tran 0.2n 6.4u
let half = v(avin)[0] / 2
meas tran peak_1 max v(ramp_1) from=4.25u to=5.3u
meas tran valley_1 min v(ramp_1) from=4.25u to=5.3u
meas tran peak_2 max v(ramp_2) from=5.75u to=6.3u
meas tran valley_2 min v(ramp_2) from=5.75u to=6.3u
meas tran reset_1 trig v(xramp_1.reset) val=$&half rise=5 targ v(xramp_1.reset) val=$&half fall=5
meas tran reset_2 trig v(xramp_2.reset) val=$&half rise=10 targ v(xramp_2.reset) val=$&half fall=10
let vp_1mhz_v = peak_1 - valley_1
let vp_2mhz_v = peak_2 - valley_2
let vp_ratio = vp_2mhz_v / vp_1mhz_v
let valley_v = valley_1
let reset_ns = max(reset_1, reset_2) * 1e9
echo "vp_ratio = $&vp_ratio"
echo "vp_1mhz_v = $&vp_1mhz_v V"
echo "vp_2mhz_v = $&vp_2mhz_v V"
echo "valley_v = $&valley_v V"
echo "reset_ns = $&reset_ns ns"
.endc
.end
