driver forced off during the ramp reset pulse

* SUPPLY
vsupply supply 0 {vdd}
rpvin supply pvin 0.1
cpvin pvin 0 4.7u

* INPUTS
* in stays high from 0.5 to 5.5 us, and blank falls for 25 ns at every 1 us edge.
ven en_source 0 pwl(0 0 100n 0 105n {vdd})
ren en_source en 50
vin in_source 0 pwl(0 0 500n 0 502n {vdd} 5500n {vdd} 5502n 0)
rin in_source in 50
cin in 0 25f $ comparator wire
vblank blank_source 0 pulse({vdd} 0 1u 2n 2n 25n 1u)
rblank blank_source blank 50
cblank blank 0 40f $ wire from the ramp

* DRIVER AND SWITCH
xdrv pvin 0 in en blank gp driver
xsw pvin gp lx power_switch
cgp gp 0 200f $ wire along the switch
rlx lx 0 24

.control
save v(in) v(blank) v(gp) v(pvin)
tran 0.1n 6u
let half = v(pvin)[0] / 2
let high = v(pvin)[0] * 0.9
let low = v(pvin)[0] * 0.1
let level = v(pvin)[0] - 0.5

* DELAY AND EDGES FROM IN
let delay_on = -1
let delay_off = -1
let gp_fall = -1
let gp_rise = -1
meas tran delay_on trig v(in) val=$&half rise=1 targ v(gp) val=$&half fall=1
meas tran delay_off trig v(in) val=$&half fall=1 targ v(gp) val=$&half rise=6
meas tran gp_fall trig v(gp) val=$&high fall=1 targ v(gp) val=$&low fall=1
meas tran gp_rise trig v(gp) val=$&low rise=6 targ v(gp) val=$&high rise=6

* OFF TIME IN EACH PULSE
* The k-th blank pulse is gp's k-th rise and its (k+1)-th fall, and both must lie
* inside that pulse's 1 us period.
let pulses = 0
let off_min = 1
let off_max = 0
foreach k 1 2 3 4 5
  let after = $k + 1
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(gp)=$&level rise=$k
  meas tran t_down when v(gp)=$&level fall=$&after
  let start = $k * 1u
  if t_up > start & t_up < start + 100n & t_down > t_up & t_down < start + 1u
    let pulses = pulses + 1
    let off = t_down - t_up
    if off < off_min
      let off_min = off
    end
    if off > off_max
      let off_max = off
    end
  end
end

if delay_on < 0 | delay_off < 0 | gp_fall < 0 | gp_rise < 0 | pulses < 5
  echo "driver_blank: gp missed an edge or a blank pulse"
else
  let delay_ns = 1e9 * delay_on
  if delay_off > delay_on
    let delay_ns = 1e9 * delay_off
  end
  let delay_on_ns = 1e9 * delay_on
  let delay_off_ns = 1e9 * delay_off
  let fall_ns = 1e9 * gp_fall
  let rise_ns = 1e9 * gp_rise
  let off_ns = 1e9 * off_min
  let off_max_ns = 1e9 * off_max
  echo "delay_ns = $&delay_ns ns"
  echo "delay_on_ns = $&delay_on_ns ns"
  echo "delay_off_ns = $&delay_off_ns ns"
  echo "fall_ns = $&fall_ns ns"
  echo "rise_ns = $&rise_ns ns"
  echo "off_ns = $&off_ns ns"
  echo "off_max_ns = $&off_max_ns ns"
end
.endc
.end
