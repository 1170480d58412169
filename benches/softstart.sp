softstart

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u

* INPUTS
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_source en 50

* VREF/R SINK
* A copy of the bias block's 17-unit resistor sets iref, so the ramp spreads with R*C.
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

* FB FOLLOWS SS
* The bench output tracks ss 50 mV below it, as the converter does while it starts.
efollow follow 0 ss 0 1
voffset follow fb_source 0.05
rfb fb_source fb 1k
cfb fb 0 50f $ wire

* EA INPUT
xinss avin ss avin avin sg13_hv_pmos w=20u l=1u

xdut avin 0 en fb iref ss softstart

.tran 50n 120u
.save v(ss) i(vsupply)

.control
run
let start_time = -1
let end_time = -1
meas tran start_time when v(ss)=0.01 rise=1
meas tran end_time when v(ss)=1.2 rise=1
meas tran supply_current avg i(vsupply) from=10u to=20u
if start_time < 0 | end_time < 0
  echo "softstart: ss never reached 1.2 V"
else
  let ramp_us = (end_time - 2u)*1e6
  let avin_ua = -supply_current*1e6
  echo "ramp_us = $&ramp_us us"
  echo "avin_ua = $&avin_ua uA"
end

* CLAMP WITH FB AT 0 V AND AT 1.2 V
alter @efollow[gain] = 0
alter voffset dc = 0
tran 50n 40u
meas tran clamp_ss find v(ss) at=39u
let clamp_mv = clamp_ss*1000
echo "clamp_mv = $&clamp_mv mV"
alter voffset dc = -1.2
tran 50n 160u
meas tran clamp_high find v(ss) at=159u
let clamp_offset_mv = (clamp_high - 1.2)*1000
echo "clamp_offset_mv = $&clamp_offset_mv mV"
.endc
.end
