iq
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.param fsel=0
.param tclk={1u/(1 + fsel)} iset=5m
.include $ROOT/benches/preset.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})
iload fb 0 5m

* avin feeds every block but the driver and switch, so its mean is the
* controller current with gate charge aside
.save v(fb) i(vavin)
.control
tran 5n 40u 0 1n
meas tran iavin avg i(vavin) from=20u to=40u
let controller_ma = 1e3*iavin
echo "controller_ma = $&controller_ma mA"
.endc
.end
