uv_trip

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u

* INPUTS
vreference reference 0 1.2
rreference reference vref 1k
vsense sense 0 pwl(0 1.22 100u 1.16)
rsense sense fb 1k
cfb fb 0 50f $ wire
ibias ibias 0 10u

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

* VC LOAD
vhold hold 0 1.0
rhold hold vc 100k
cvc vc 0 1p

xdut avin 0 fb vref vc ibias iref uv_comp

.tran 20n 105u
.save v(fb) v(vref) v(vc)

.control
run
let trip_time = -1
meas tran trip_time when v(vc)=1.125 rise=1
if trip_time < 0
  echo "uv_trip: vc never rose above 1.125 V"
else
  meas tran trip_v find v(fb) at=$&trip_time
  meas tran vref_v find v(vref) at=$&trip_time
  let trip_mv_below = 1000*(vref_v - trip_v)
  echo "trip_v = $&trip_v V"
  echo "trip_mv_below = $&trip_mv_below mV"
end
.endc
.end
