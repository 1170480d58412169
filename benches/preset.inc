* SETTLED STATE
* vc starts where the switch gives the expected duty on this corner's own ramp. A
* short first run measures the ramp's valley and height, and the main run then starts
* again from the preset with them. The deck sets iset, tclk and vset (the supply
* before any step).
.param ramp_valley=0.47 ramp_height=1.05
.param diode=0.35 series=2.0 treset=25n

* The on-time that vc gives differs from what the ramp alone sets, by -22 ns at 1 MHz
* and 5 mA to -38 ns at 50 mA, and by -5 and -3 ns at 2 MHz, which also carries the
* duty formulas' neglect of the resistive drops. These were read from the settled vc
* of regulation runs at tt with the switch held off through the reset pulse.
.param tdelay={-22n + 17n*fsel + (-16n + 18.5n*fsel)*(iset - 5m)/45m}
.param duty_ccm={(1.2 + diode + iset*series)/(vset + diode)}
.param duty_dcm={sqrt(2*4.7u*iset*(1.2 + diode)/(tclk*(vset - 1.2)*(vset + diode)))}
* The switch is held off through the reset pulse, so the on-time starts at its end.
.param vc_settled={ramp_valley + ramp_height*(min(duty_ccm, duty_dcm)*tclk - tdelay)/(tclk - treset)}

* ss well above fb, so that the amplifier's soft-start input is off at every corner
* inn and wind sit at fb, because no current flows in R1 and R2 once the loop has settled,
* and the ramp's peak replica holds its sample on a capacitor with no DC path.
.ic v(fb)=1.2 v(xdut.comp)={vc_settled} v(xdut.vc)={vc_settled} v(xdut.ss)=1.6 v(xdut.inn)=1.2 v(xdut.wind)=1.2
+ v(xdut.peak)={ramp_valley + ramp_height}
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
