* SETTLED STATE
* vc starts where the switch gives the expected duty on this corner's own ramp. A
* short first run measures the ramp's valley and height, and the main run then starts
* again from the preset with them. The deck sets iset, tclk and vset (the supply
* before any step).
.param ramp_valley=0.47 ramp_height=1.05
.param diode=0.35 series=2.0 treset=25n

* The on-time that vc gives runs longer than the ramp alone sets, by about 5 ns and by
* 17 ns at 2 MHz and 50 mA, near continuous conduction. These were read from the
* settled vc of regulation runs at the three corners, and they cut the start's vc
* error to about 15 mV.
.param tdelay={5n + 12n*fsel*iset/50m}
.param duty_ccm={(1.2 + diode + iset*series)/(vset + diode)}
.param duty_dcm={sqrt(2*4.7u*iset*(1.2 + diode)/(tclk*(vset - 1.2)*(vset + diode)))}
.param vc_settled={ramp_valley + ramp_height*(min(duty_ccm, duty_dcm)*tclk - treset - tdelay)/(tclk - treset)}

* ss well above fb, so that the amplifier's soft-start input is off at every corner
.ic v(fb)=1.2 v(xdut.comp)={vc_settled} v(xdut.vc)={vc_settled} v(xdut.ss)=1.6
.save v(xdut.ramp)

.control
tran $converter_step 2.25u
meas tran preset_valley_v min v(xdut.ramp) from=1.2u to=2.25u
meas tran preset_peak_v max v(xdut.ramp) from=1.2u to=2.25u
let preset_height_v = preset_peak_v - preset_valley_v
alterparam ramp_valley = $&preset_valley_v
alterparam ramp_height = $&preset_height_v
reset
.endc
