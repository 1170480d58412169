ov_trip

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u

* INPUTS
vreference reference 0 1.2
rreference reference vref 1k
vsense sense 0 pwl(0 1.15 100u 1.32)
rsense sense fb 1k
cfb fb 0 50f $ wire
ibias ibias 0 10u

* VC LOAD
vhold hold 0 1.0
rhold hold vc 100k
cvc vc 0 1p

xdut avin 0 fb vref vc ibias ov_comp

.tran 20n 105u
.save v(fb) v(vc)

.control
run
let trip_v = -1
meas tran trip_v find v(fb) when v(vc)=0.5 fall=1
if trip_v < 0
  echo "ov_trip: vc never fell below 0.5 V"
else
  echo "trip_v = $&trip_v V"
end
.endc
.end
