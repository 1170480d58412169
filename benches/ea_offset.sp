ea_offset

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u
ibias ibias 0 10u

* INPUTS
* The soft-start input sits high, so the reference sets the loop.
vreference refsrc 0 1.2
rreference refsrc inp 1k
vsoftstart sssrc 0 1.5
rsoftstart sssrc inss 1k

* AMPLIFIER AND NETWORK
xdut avin 0 inp inss inn comp ibias ea
xnetwork fb inn comp vc type3
cvc vc 0 80f $ comparator gate and wire

* AVERAGED PLANT
* Duty follows vc above the ramp valley, and VIN/Vp is 3.3.
vvalley valley 0 0.45
eplant fbsrc 0 vc valley 3.3
rplant fbsrc fb 0.01

.control
save fb vc
op
let fbv = v(fb)
if fbv < 0.6
  echo "ea_offset: loop not in regulation"
  quit 1
end
let error_pct = 100*abs(fbv - 1.2)/1.2
let offset_mv = 1000*(fbv - 1.2)
let vc_v = v(vc)
echo "error_pct = $&error_pct %"
echo "offset_mv = $&offset_mv mV"
echo "vc_v = $&vc_v V"
.endc
.end
