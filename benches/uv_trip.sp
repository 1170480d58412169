uv_trip

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u
vcomparator_meter avin comparator_supply 0

* BIAS
* ibias and iref come from the bias block, so that its mirrors' mismatch counts.
vreference reference 0 1.2
rreference reference vref 1k
ven en_source 0 {vdd}
ren en_source en 50
xea ib_ea ib_ea avin avin sg13_hv_pmos w=4u l=4u
xramp ib_ramp ib_ramp avin avin sg13_hv_pmos w=4u l=4u
xpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=4u l=4u
xov ib_ov ib_ov avin avin sg13_hv_pmos w=4u l=4u
xss iref_ss iref_ss avin avin sg13_hv_pmos w=8u l=20u
xrampr iref_ramp iref_ramp avin avin sg13_hv_pmos w=8u l=20u
xboost ib_boost ib_boost avin avin sg13_hv_pmos w=1u l=4u
xenable_load 0 enable 0 0 sg13_hv_nmos w=2u l=0.5u
xbias avin 0 vref en enable ib_ea ib_ramp ib_pwm ib_ov ib_uv iref_ss iref_uv iref_ramp ib_boost bias

* INPUTS
* fb falls at 0.5 mV/us through the lower trip, rises through both releases and the
* upper trip, and falls back. Then it steps 20 mV past each trip for the delays.
vinn inn_source 0 dc 1.2 ac 1
rinn inn_source inn 1k
vsense sense 0 pwl(0 1.2 10u 1.2 90u 1.16 250u 1.24 330u 1.2
+ 340u 1.2 340.005u 1.1625 350u 1.1625 350.005u 1.2 360u 1.2 360.005u 1.2375 370u 1.2375)
rsense sense fb 1k
cfb fb 0 150f $ wire to the pad

* LOADS
vhold hold 0 1.0
rhold hold vc 100k
cvc vc 0 1p
* the boost's gates on each trip output and 60 um of metal 2
xlow_p avin low avin avin sg13_hv_pmos w=4u l=0.5u
xlow_n 0 low 0 0 sg13_hv_nmos w=2u l=0.5u
clow low 0 9f
xhigh_p avin high avin avin sg13_hv_pmos w=4u l=0.5u
xhigh_n 0 high 0 0 sg13_hv_nmos w=2u l=0.5u
chigh high 0 9f

xdut comparator_supply 0 fb inn vc ib_uv iref_uv low high uv_comp

.option method=gear maxord=1
.tran 20n 370u
.save v(fb) v(inn) v(low) v(high) v(avin) i(vhold) i(vcomparator_meter) i(vinn)

.control
run
let half = v(avin)[0]/2
let low_on = -1
let low_off = -1
let high_on = -1
let high_off = -1
meas tran low_on when v(low)=$&half rise=1
meas tran low_off when v(low)=$&half fall=1
meas tran high_on when v(high)=$&half rise=1
meas tran high_off when v(high)=$&half fall=1
meas tran low_delay_at when v(low)=$&half rise=2
meas tran high_delay_at when v(high)=$&half rise=2
if low_on < 0 | low_off < 0 | high_on < 0 | high_off < 0 | low_delay_at < 0 | high_delay_at < 0
  echo "uv_trip: a trip output never toggled"
else
  meas tran fb_low_on find v(fb) at=$&low_on
  meas tran fb_low_off find v(fb) at=$&low_off
  meas tran fb_high_on find v(fb) at=$&high_on
  meas tran fb_high_off find v(fb) at=$&high_off
  meas tran inn_level find v(inn) at=$&low_on
  meas tran push_current avg i(vhold) from=60u to=80u
  meas tran rest_current avg i(vhold) from=200u to=220u
  meas tran supply_current avg i(vcomparator_meter) from=200u to=220u
  meas tran supply_low avg i(vcomparator_meter) from=60u to=80u
  let trip_mv_below = 1000*(inn_level - fb_low_on)
  let trip_mv_above = 1000*(fb_high_on - inn_level)
  let hysteresis_mv = 1000*(fb_low_off - fb_low_on)
  let high_hysteresis_mv = 1000*(fb_high_on - fb_high_off)
  let push_ua = (push_current - rest_current)*1e6
  let low_delay_ns = (low_delay_at - 340.005u)*1e9
  let high_delay_ns = (high_delay_at - 360.005u)*1e9
  let avin_ua = supply_low*1e6
  let avin_idle_ua = supply_current*1e6

* EDGES DURING THE SWEEP
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let low_state = v(low) gt half
  let high_state = v(high) gt half
  let sweep_window = time lt 330u
  let inside = sweep_window[1,$&last]
  let low_edges = mean(inside*abs(low_state[1,$&last] - low_state[0,$&before]))*last
  let high_edges = mean(inside*abs(high_state[1,$&last] - high_state[0,$&before]))*last
  echo "trip_mv_below = $&trip_mv_below mV"
  echo "trip_mv_above = $&trip_mv_above mV"
  echo "hysteresis_mv = $&hysteresis_mv mV"
  echo "high_hysteresis_mv = $&high_hysteresis_mv mV"
  echo "push_ua = $&push_ua uA"
  echo "low_delay_ns = $&low_delay_ns ns"
  echo "high_delay_ns = $&high_delay_ns ns"
  echo "avin_ua = $&avin_ua uA"
  echo "avin_idle_ua = $&avin_idle_ua uA"
  echo "low_edges = $&low_edges"
  echo "high_edges = $&high_edges"
end

* LOAD ON INN
* The capacitance that the network sees at inn, with both trips clear and fb at 1.2 V.
ac lin 1 100k 100k
let inn_load_ff = abs(imag(i(vinn)))/(2*pi*100e3*abs(v(inn)))*1e15
echo "inn_load_ff = $&inn_load_ff fF"
.endc
.end
