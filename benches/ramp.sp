ramp height at both clocks
* KLU, as in the converter decks. With Sparse at slow_cold the first step after the
* operating point stops with 'timestep too small' at the PWM comparator's supply.
.option klu
vsupply supply 0 {vdd}
ravin supply avin 0.1
cavin avin 0 4.7u
ven en_src 0 pwl(0 0 200n 0 205n {vdd})
ren en_src en 50

* VREF/R SINKS
* A copy of the bias block's 17-unit resistor sets iref, so resistor spread cancels as on chip.
vcopy copy 0 1.2
xr1 copy n1 0 rppd w=1u l=26.5u b=0
xr2 n1 n2 0 rppd w=1u l=26.5u b=0
xr3 n2 n3 0 rppd w=1u l=26.5u b=0
xr4 n3 n4 0 rppd w=1u l=26.5u b=0
xr5 n4 n5 0 rppd w=1u l=26.5u b=0
xr6 n5 n6 0 rppd w=1u l=26.5u b=0
xr7 n6 n7 0 rppd w=1u l=26.5u b=0
xr8 n7 n8 0 rppd w=1u l=26.5u b=0
xr9 n8 n9 0 rppd w=1u l=26.5u b=0
xr10 n9 n10 0 rppd w=1u l=26.5u b=0
xr11 n10 n11 0 rppd w=1u l=26.5u b=0
xr12 n11 n12 0 rppd w=1u l=26.5u b=0
xr13 n12 n13 0 rppd w=1u l=26.5u b=0
xr14 n13 n14 0 rppd w=1u l=26.5u b=0
xr15 n14 n15 0 rppd w=1u l=26.5u b=0
xr16 n15 n16 0 rppd w=1u l=26.5u b=0
xr17 n16 n17 0 rppd w=1u l=26.5u b=0
vcount n17 0 0
firef_1 iref_1 0 vcount 1
firef_2 iref_2 0 vcount 1

* 1 MHZ, FSEL LOW
vclk_1 clk_1_src 0 pulse(0 {vdd} 300n 5n 5n 495n 1u)
rclk_1 clk_1_src clk_1 50
vfsel_1 fsel_1_src 0 0
rfsel_1 fsel_1_src fsel_1 50
vmeter_1 avin avin_1 0
xramp_1 avin_1 0 clk_1 fsel_1 en ib_1 iref_1 ramp_1 blank_1 peak_1 ramp
ib_1 ib_1 0 10u
cwire_1 ramp_1 0 30f
xload_1 avin 0 vc ramp_1 out_1 ib_load_1 pwm_comp
ib_load_1 ib_load_1 0 10u
cblank_1 blank_1 0 20f $ driver gate and wire
* The amplifier's clamp pair is the replica's gate load.
xpeak_load_1 avin peak_1 avin avin sg13_hv_pmos w=20u l=1u ng=2

* 2 MHZ, FSEL HIGH
vclk_2 clk_2_src 0 pulse(0 {vdd} 300n 5n 5n 245n 500n)
rclk_2 clk_2_src clk_2 50
vfsel_2 fsel_2_src 0 {vdd}
rfsel_2 fsel_2_src fsel_2 50
vmeter_2 avin avin_2 0
xramp_2 avin_2 0 clk_2 fsel_2 en ib_2 iref_2 ramp_2 blank_2 peak_2 ramp
ib_2 ib_2 0 10u
cwire_2 ramp_2 0 30f
xload_2 avin 0 vc ramp_2 out_2 ib_load_2 pwm_comp
ib_load_2 ib_load_2 0 10u
cblank_2 blank_2 0 20f $ driver gate and wire
xpeak_load_2 avin peak_2 avin avin sg13_hv_pmos w=20u l=1u ng=2

vvc vc 0 0.2

.control
save v(ramp_1) v(ramp_2) v(peak_1) v(peak_2) v(blank_1) v(blank_2) v(xramp_1.reset) v(xramp_2.reset) v(avin) i(vmeter_2)

* CORNER SUPPLY
tran 0.2n 6.4u
let vin_corner = v(avin)[0]
let half = vin_corner / 2
let high_1 = -1
let low_1 = -1
let high_2 = -1
let low_2 = -1
let reset_1 = -1
let reset_2 = -1
let gap_1 = -1
let gap_2 = -1
let held_1 = -1
let held_2 = -1
let supply_2 = -1
meas tran high_1 max v(ramp_1) from=4.25u to=5.3u
meas tran low_1 min v(ramp_1) from=4.25u to=5.3u
meas tran high_2 max v(ramp_2) from=5.75u to=6.3u
meas tran low_2 min v(ramp_2) from=5.75u to=6.3u
meas tran reset_1 trig v(xramp_1.reset) val=$&half rise=5 targ v(xramp_1.reset) val=$&half fall=5
meas tran reset_2 trig v(xramp_2.reset) val=$&half rise=10 targ v(xramp_2.reset) val=$&half fall=10
meas tran gap_1 trig v(blank_1) val=$&half fall=5 targ v(blank_1) val=$&half rise=5
meas tran gap_2 trig v(blank_2) val=$&half fall=10 targ v(blank_2) val=$&half rise=10
meas tran held_1 avg v(peak_1) from=4.32u to=5.3u
meas tran held_2 avg v(peak_2) from=5.82u to=6.3u
meas tran supply_2 avg i(vmeter_2) from=5.3u to=6.3u
if (reset_1 < 0) | (reset_2 < 0) | (gap_1 < 0) | (gap_2 < 0) | (supply_2 < 0)
  echo "ramp: a reset or blank pulse was not found"
  quit 1
end
let vp_1mhz_v = high_1 - low_1
let vp_2mhz_v = high_2 - low_2
let vp_ratio = vp_2mhz_v / vp_1mhz_v
let valley_v = low_1
let reset_ns = max(reset_1, reset_2) * 1e9
let blank_ns = max(gap_1, gap_2) * 1e9
let avin_ua = supply_2 * 1e6
let error_1 = 1000 * (held_1 - high_1)
let error_2 = 1000 * (held_2 - high_2)
echo "vp_ratio = $&vp_ratio"
echo "vp_1mhz_v = $&vp_1mhz_v V"
echo "vp_2mhz_v = $&vp_2mhz_v V"
echo "valley_v = $&valley_v V"
echo "reset_ns = $&reset_ns ns"
echo "blank_ns = $&blank_ns ns"
echo "avin_ua = $&avin_ua uA"
set slope_corner = "$&vp_1mhz_v"
set valley_corner_1 = "$&low_1"
set valley_corner_2 = "$&low_2"
set error_corner_1 = "$&error_1"
set error_corner_2 = "$&error_2"
set vin_corner = "$&vin_corner"

* OTHER SUPPLIES
* Each rerun changes vdd, so the clock and enable swing with the supply as on chip.
foreach supply 3.0 3.3 3.6
  set slope_run = "$slope_corner"
  set valley_run_1 = "$valley_corner_1"
  set valley_run_2 = "$valley_corner_2"
  set error_run_1 = "$error_corner_1"
  set error_run_2 = "$error_corner_2"
  if abs($supply - $vin_corner) > 0.05
    alterparam vdd = $supply
    reset
    tran 0.2n 6.4u
    let p1 = -1
    let v1 = -1
    let p2 = -1
    let v2 = -1
    let r1 = -1
    let r2 = -1
    meas tran p1 max v(ramp_1) from=4.25u to=5.3u
    meas tran v1 min v(ramp_1) from=4.25u to=5.3u
    meas tran p2 max v(ramp_2) from=5.75u to=6.3u
    meas tran v2 min v(ramp_2) from=5.75u to=6.3u
    meas tran r1 avg v(peak_1) from=4.32u to=5.3u
    meas tran r2 avg v(peak_2) from=5.82u to=6.3u
    if (p1 < 0) | (v1 < 0) | (p2 < 0) | (v2 < 0) | (r1 < 0) | (r2 < 0)
      echo "ramp: a measure failed at $supply V"
      quit 1
    end
    let slope = p1 - v1
    let e1 = 1000 * (r1 - p1)
    let e2 = 1000 * (r2 - p2)
    set slope_run = "$&slope"
    set valley_run_1 = "$&v1"
    set valley_run_2 = "$&v2"
    set error_run_1 = "$&e1"
    set error_run_2 = "$&e2"
  end
  if abs($supply - 3.0) < 0.05
    set slope_low = "$slope_run"
    set valley_low_1 = "$valley_run_1"
    set valley_low_2 = "$valley_run_2"
    set error_low_1 = "$error_run_1"
    set error_low_2 = "$error_run_2"
  end
  if abs($supply - 3.3) < 0.05
    set slope_mid = "$slope_run"
    set valley_mid_1 = "$valley_run_1"
    set valley_mid_2 = "$valley_run_2"
    set error_mid_1 = "$error_run_1"
    set error_mid_2 = "$error_run_2"
  end
  if abs($supply - 3.6) < 0.05
    set slope_high = "$slope_run"
    set valley_high_1 = "$valley_run_1"
    set valley_high_2 = "$valley_run_2"
    set error_high_1 = "$error_run_1"
    set error_high_2 = "$error_run_2"
  end
end

* SUPPLY FIGURES
let ratio_low = ($slope_low / 3.0) / ($slope_mid / 3.3)
let ratio_high = ($slope_high / 3.6) / ($slope_mid / 3.3)
let vp_vin_spread_pct = 100 * max(abs(ratio_low - 1), abs(ratio_high - 1))
let valleys_1 = vector(3)
let valleys_1[0] = $valley_low_1
let valleys_1[1] = $valley_mid_1
let valleys_1[2] = $valley_high_1
let valleys_2 = vector(3)
let valleys_2[0] = $valley_low_2
let valleys_2[1] = $valley_mid_2
let valleys_2[2] = $valley_high_2
let shift_1 = vecmax(valleys_1) - vecmin(valleys_1)
let shift_2 = vecmax(valleys_2) - vecmin(valleys_2)
let valley_shift_mv = 1000 * max(shift_1, shift_2)
let errors = vector(6)
let errors[0] = $error_low_1
let errors[1] = $error_low_2
let errors[2] = $error_mid_1
let errors[3] = $error_mid_2
let errors[4] = $error_high_1
let errors[5] = $error_high_2
let peak_error_mv = errors[0]
let index = 1
while index < 6
  if abs(errors[index]) > abs(peak_error_mv)
    let peak_error_mv = errors[index]
  end
  let index = index + 1
end
echo "vp_vin_spread_pct = $&vp_vin_spread_pct %"
echo "valley_shift_mv = $&valley_shift_mv mV"
echo "peak_error_mv = $&peak_error_mv mV"
.endc
.end
