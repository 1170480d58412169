boost

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u
vboost_meter avin boost_supply 0

* BIAS
vreference reference 0 1.2
rreference reference vref 1k
ven en_source 0 {vdd}
ren en_source en 50
xea ib_ea ib_ea avin avin sg13_hv_pmos w=4u l=4u
xramp ib_ramp ib_ramp avin avin sg13_hv_pmos w=4u l=4u
xpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=4u l=4u
xov ib_ov ib_ov avin avin sg13_hv_pmos w=4u l=4u
xuv ib_uv ib_uv avin avin sg13_hv_pmos w=4u l=4u
xss iref_ss iref_ss avin avin sg13_hv_pmos w=8u l=20u
xuvr iref_uv iref_uv avin avin sg13_hv_pmos w=8u l=20u
xrampr iref_ramp iref_ramp avin avin sg13_hv_pmos w=8u l=20u
xenable_load 0 enable 0 0 sg13_hv_nmos w=2u l=0.5u
xbias avin 0 vref en enable ib_ea ib_ramp ib_pwm ib_ov ib_uv iref_ss iref_uv iref_ramp ib_boost bias

* NETWORK NODES
* wind comes from a stiff source through a 0 V meter, so that the meter reads the
* current that the boost draws.
vinn inn_source 0 1.2
rinn inn_source inn 1k
vwind wind_source 0 pwl(0 1.2 5u 1.2 5.1u 0.8)
vmeter wind_source wind 0
cwind wind 0 12f $ wire across the C1 array

* RAMP PEAK AND AMPLIFIER OUTPUT
* The ramp's peak replica sits near 1.2, 1.5 and 1.9 V at the three corners, told apart
* by their supplies.
.param peak_level = {vdd < 3.15 ? 1.2 : (vdd > 3.45 ? 1.9 : 1.5)}
vpeak peak_source 0 {peak_level}
rpeak peak_source peak 1k
vcomp comp_source 0 pwl(0 {peak_level-0.3} 1 {peak_level-0.3})
rcomp comp_source comp 1k

* TRIPS
vlow low_source 0 pwl(0 0 1 0)
rlow low_source low 50
vhigh high_source 0 pwl(0 0 5u 0 5.005u {vdd} 15u {vdd} 15.005u 0)
rhigh high_source high 50

xdut boost_supply 0 inn wind comp peak ib_boost low high boost

.option method=gear maxord=1
.tran 10n 115u
.save i(vmeter) i(vboost_meter) v(avin) v(peak) v(ib_boost)

.control
* HOLD
* The source side runs at its bound until the upper trip clears at 15 us.
run
let sourced = -i(vmeter)
meas tran bound_before find sourced at=14.9u
let half = bound_before/2
let release_time = -1
meas tran release_time when sourced=$&half fall=1 from=15u
let boost_hold_us = (release_time - 15.005u)*1e6

* STATIC POINTS
* Each figure below is an operating point, because the nA currents of a transient
* carry the integration error of every charge on wind.
let vdd = v(avin)[0]
let bias_port_v = v(ib_boost)[0]
let peak_level = v(peak)[0]
let below_peak = peak_level - 0.3
let above_peak = peak_level + 0.1
* low, high, comp (0 at 0.3 V below peak, 1 at 0.1 V above), wind - inn; four
* numbers a point
compose cases values 1 0 0 0.01   1 0 0 0.05   1 0 0 0.4   1 0 0 (-0.1)
+ 0 1 0 (-0.01)   0 1 0 (-0.05)   0 1 0 (-0.4)   0 1 0 0.1
+ 0 0 0 0.05   0 0 0 (-0.05)   1 0 1 0.4   0 1 1 (-0.4)   0 0 0 0   1 0 0.8 0.4
set into = ( )
set supply = ( )
let point = 0
repeat 14
  setplot tran1
  let low_level = cases[4*point]*vdd
  let high_level = cases[4*point+1]*vdd
  let comp_level = below_peak + cases[4*point+2]*(above_peak - below_peak)
  let wind_level = 1.2 + cases[4*point+3]
  alter @vlow[pwl] = [ 0 $&low_level 1 $&low_level ]
  alter @vhigh[pwl] = [ 0 $&high_level 1 $&high_level ]
  alter @vcomp[pwl] = [ 0 $&comp_level 1 $&comp_level ]
  alter @vwind[pwl] = [ 0 $&wind_level 1 $&wind_level ]
  op
  let into_now = -i(vmeter)
  let supply_now = i(vboost_meter)
  set into = ( $into $&into_now )
  set supply = ( $supply $&supply_now )
  destroy
  setplot tran1
  let point = point + 1
end

if release_time < 0
  echo "boost: the current never fell to half after the trips cleared"
else
  let gm_draw = ($into[1] - $into[2])/0.04*1e6
  let gm_source = ($into[6] - $into[5])/0.04*1e6
  let boost_gm_ua_per_v = min(gm_draw, gm_source)
  let boost_current_ua = min(-$into[3], $into[7])*1e6
  let reverse_na = max($into[4], -$into[8])*1e9
  let boost_leakage_na = max(abs($into[9]), abs($into[10]))*1e9
  let boost_clamp_na = max(abs($into[11]), abs($into[12]))*1e9
  let avin_ua = max($supply[3], $supply[7])*1e6
  let avin_idle_ua = $supply[13]*1e6
  let offset_draw_mv = 10 - $into[1]/($into[2] - $into[1])*40
  let offset_source_mv = -10 + $into[5]/($into[6] - $into[5])*40
  let near_peak_ua = -$into[14]*1e6
  echo "gm_draw = $&gm_draw uA/V"
  echo "gm_source = $&gm_source uA/V"
  echo "boost_gm_ua_per_v = $&boost_gm_ua_per_v uA/V"
  echo "boost_current_ua = $&boost_current_ua uA"
  echo "boost_hold_us = $&boost_hold_us us"
  echo "boost_leakage_na = $&boost_leakage_na nA"
  echo "boost_clamp_na = $&boost_clamp_na nA"
  echo "reverse_na = $&reverse_na nA"
  echo "offset_draw_mv = $&offset_draw_mv mV"
  echo "offset_source_mv = $&offset_source_mv mV"
  echo "near_peak_ua = $&near_peak_ua uA"
  echo "bias_port_v = $&bias_port_v V"
  echo "avin_ua = $&avin_ua uA"
  echo "avin_idle_ua = $&avin_idle_ua uA"
end
.endc
.end
