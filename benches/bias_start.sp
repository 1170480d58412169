bias_start

* SUPPLY
vsupply supply 0 pwl(0 {vdd} 1 {vdd})
rsupply supply avin 0.1
csupply avin 0 4.7u

* INPUTS
vreference reference 0 1.2
rreference reference vref 1k
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_source en 50

* CONSUMER DIODES
xea ea_diode ea_diode avin avin sg13_hv_pmos w=4u l=4u
vea ea_diode ib_ea 0
xramp ib_ramp ib_ramp avin avin sg13_hv_pmos w=4u l=4u
xpwm ib_pwm ib_pwm avin avin sg13_hv_pmos w=4u l=4u
xov ib_ov ib_ov avin avin sg13_hv_pmos w=4u l=4u
xuv ib_uv ib_uv avin avin sg13_hv_pmos w=4u l=4u
xss ss_diode ss_diode avin avin sg13_hv_pmos w=8u l=20u
vss_meter ss_diode iref_ss 0
xuvr iref_uv iref_uv avin avin sg13_hv_pmos w=8u l=20u

* ENABLE LOAD
xg1 0 enable 0 0 sg13_hv_nmos w=2u l=0.5u
xg2 0 enable 0 0 sg13_hv_nmos w=2u l=0.5u
xg3 0 enable 0 0 sg13_hv_nmos w=2u l=0.5u

xdut avin 0 vref en enable ib_ea ib_ramp ib_pwm ib_ov ib_uv iref_ss iref_uv bias

.option method=gear reltol=1e-4
.tran 10n 40u
.save v(enable) v(avin) i(vea) i(vss_meter) i(vsupply)

.control
* START FROM ZERO
run
let ib_ua = -1
let start_time = -1
let enable_time = -1
meas tran ib_final find i(vea) at=39u
meas tran iref_final find i(vss_meter) at=39u
meas tran supply_current avg i(vsupply) from=35u to=39u
let ib_ua = ib_final*1e6
let iref_ua = iref_final*1e6
let avin_ua = -supply_current*1e6
let target = 0.9*ib_final
meas tran start_time when i(vea)=$&target rise=1
meas tran enable_time when v(enable)=1.5 rise=1
meas tran early_enable max v(enable) from=0 to=2.1u
if start_time < 0 | enable_time < 0 | ib_ua < 1
  echo "bias_start: the bias never started"
else
  let start_us = (start_time - 2u)*1e6
  let enable_us = (enable_time - 2u)*1e6
  echo "start_us = $&start_us us"
  echo "enable_us = $&enable_us us"
  echo "ib_ua = $&ib_ua uA"
  echo "iref_ua = $&iref_ua uA"
  let own_ua = avin_ua - 5*ib_ua - 2*iref_ua
  echo "avin_ua = $&avin_ua uA"
  echo "own_ua = $&own_ua uA"
end

* UVLO THRESHOLDS
alter @ven[pwl] = [ 0 0 1n 3.3 ]
alter @vsupply[pwl] = [ 0 2.2 10u 2.2 70u 2.9 130u 2.2 ]
tran 20n 130u
let rise_time = -1
let fall_time = -1
meas tran rise_time when v(enable)=1.1 rise=1
meas tran fall_time when v(enable)=1.1 fall=1
if rise_time < 0 | fall_time < 0
  echo "bias_start: enable never toggled on the avin ramp"
else
  meas tran uvlo_rise_v find v(avin) at=$&rise_time
  meas tran uvlo_fall_v find v(avin) at=$&fall_time
  echo "uvlo_rise_v = $&uvlo_rise_v V"
  echo "uvlo_fall_v = $&uvlo_fall_v V"
end
.endc
.end
