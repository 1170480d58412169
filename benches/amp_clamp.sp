amp_clamp
* KLU, as in the converter decks. With Sparse at slow_cold the first step after the
* operating point stops with 'timestep too small' at the PWM comparator's supply.
.option klu

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u
ib_ramp ib_ramp 0 10u
ib_amp ib_amp 0 10u
ib_comparator ib_comparator 0 10u

* VREF/R SINK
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
firef iref 0 vcount 1

* RAMP AT 1 MHZ
ven en_src 0 pwl(0 0 200n 0 205n {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} 300n 5n 5n 495n 1u)
rclk clk_src clk 50
vfsel fsel_src 0 0
rfsel fsel_src fsel 50
xramp avin 0 clk fsel en ib_ramp iref ramp blank peak ramp
cwire_ramp ramp 0 30f
cwire_peak peak 0 20f
cblank blank 0 20f $ driver gate and wire
xcomparator avin 0 vc ramp pwm ib_comparator pwm_comp

* AMPLIFIER
* inn sits 100 mV under the reference, so out runs up to its clamp.
vreference refsrc 0 1.2
rreference refsrc inp 1k
vsoftstart sssrc 0 1.5
rsoftstart sssrc inss 1k
vinverting innsrc 0 1.1
rinverting innsrc inn 1k
xdut avin 0 inp inss inn out ib_amp peak ea

* REAL LOAD
* Network copy with its inverting node held at the virtual-ground level.
vfeedback fbsrc 0 1.2
rfeedback fbsrc fb 0.01
vvirtual virtual 0 1.2
xnetwork fb virtual out vc wind type3
cvc vc 0 80f $ comparator gate and wire

.control
save v(ramp) v(out) v(peak)
tran 0.5n 6.4u
let top = -1
let clamped = -1
meas tran top max v(ramp) from=5.25u to=6.3u
meas tran clamped avg v(out) from=5.31u to=6.31u
if (top < 0) | (clamped < 0)
  echo "amp_clamp: a measure failed"
  quit 1
end
if clamped > top + 0.5
  echo "amp_clamp: out is not clamped"
  quit 1
end
let amp_clamp_mv = 1000 * (clamped - top)
let out_v = clamped
let peak_v = top
echo "amp_clamp_mv = $&amp_clamp_mv mV"
echo "out_v = $&out_v V"
echo "peak_v = $&peak_v V"
.endc
.end
