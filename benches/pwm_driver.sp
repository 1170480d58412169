pwm comparator and driver timing
vsupply supply 0 {vdd}
ravin supply avin 0.1
cavin avin 0 4.7u
vpvin pvin 0 {vdd}
vdrive pvin_drv 0 {vdd}
ven en_src 0 pwl(0 0 100n 0 105n {vdd})
ren en_src en 50

* DELAY AT 50 MV OVERDRIVE
vvc_a vc_a 0 1.0
vramp_a ramp_a 0 pwl(0 1.1 1u 1.1 1.001u 0.95 2u 0.95 2.001u 1.05 3u 1.05)
xcmp_a avin 0 vc_a ramp_a pwm_a ib_a pwm_comp
ib_a ib_a 0 10u
xdrv_a pvin_drv 0 pwm_a en gp_a driver
xsw_a pvin gp_a lx_a power_switch
cgp_a gp_a 0 50f
rlx_a lx_a 0 24

* SHORTEST PULSE, VC RISING THROUGH THE VALLEY
vramp_b ramp_b 0 pulse(0.45 1.45 0 475n 1n 24n 500n)
vvc_b vc_b 0 pwl(0 0.3 3u 0.3 13u 0.6)
xcmp_b avin 0 vc_b ramp_b pwm_b ib_b pwm_comp
ib_b ib_b 0 10u
xdrv_b pvin 0 pwm_b en gp_b driver
xsw_b pvin gp_b lx_b power_switch
cgp_b gp_b 0 50f
rlx_b lx_b 0 24

.control
save v(pwm_a) v(gp_a) v(ramp_a) v(pwm_b) v(gp_b) v(vc_b) i(vdrive) v(avin) i(vsupply)
tran 0.1n 13u
let half = v(avin)[0] / 2
let high = v(avin)[0] * 0.9
let low = v(avin)[0] * 0.1
meas tran tcmp_rise trig v(ramp_a) val=1.0 fall=1 targ v(pwm_a) val=$&half rise=1
meas tran tcmp_fall trig v(ramp_a) val=1.0 rise=1 targ v(pwm_a) val=$&half fall=1
meas tran tdrv_fall trig v(pwm_a) val=$&half rise=1 targ v(gp_a) val=$&half fall=1
meas tran tdrv_rise trig v(pwm_a) val=$&half fall=1 targ v(gp_a) val=$&half rise=1
meas tran gp_fall trig v(gp_a) val=$&high fall=1 targ v(gp_a) val=$&low fall=1
meas tran gp_rise trig v(gp_a) val=$&low rise=1 targ v(gp_a) val=$&high rise=1
meas tran qdrive integ i(vdrive) from=0.9u to=2.9u
meas tran iavin avg i(vsupply) from=0.5u to=0.9u
meas tran gp_idle min v(gp_b) from=0.2u to=8u
meas tran ton_first trig v(gp_b) val=$&half fall=1 targ v(gp_b) val=$&half rise=1
meas tran tstart when v(gp_b)=$&half fall=1
meas tran gp_first min v(gp_b) from=$&tstart to=$&tstart+100n
let qdrive_pc = -qdrive * 1e12
let ton_first_ns = ton_first * 1e9
echo "qdrive_pc = $&qdrive_pc pC"
echo "ton_first_ns = $&ton_first_ns ns"

.endc
.end
