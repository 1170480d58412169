iq
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/simulator.inc
.param fsel=0
.param tclk={1u/(1 + fsel)} iset=5m vset={vdd}
.include $ROOT/benches/preset.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})
iload fb 0 5m

* avin feeds every block but the driver and switch, so its mean is the
* controller current with gate charge aside
.save v(fb) v(pvin) v(lx) v(xdut.gp) i(vavin)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 40u
wrdata iq.dat v(fb) v(pvin) v(lx) v(xdut.gp)
meas tran iavin avg i(vavin) from=30u to=40u
let controller_ma = 1e3*iavin
echo "controller_ma = $&controller_ma mA"
.endc
.end
