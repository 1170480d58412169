efficiency
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.param fsel=0
.param tclk=1u iset=30m
.include $ROOT/benches/preset.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})
iload fb 0 30m

* 40 whole cycles after the preset has settled
.save v(fb) v(vin) i(vpvin) i(vavin)
.control
tran 5n 60u 0 1n
let power = v(vin)*(i(vpvin) + i(vavin))
meas tran pin avg power from=30u to=60u
meas tran vout avg v(fb) from=30u to=60u
let efficiency_pct = 100*vout*30m/pin
let pin_mw = 1e3*pin
echo "efficiency_pct = $&efficiency_pct %"
echo "input_mw = $&pin_mw mW"
.endc
.end
