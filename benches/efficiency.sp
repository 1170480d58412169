efficiency
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/simulator.inc
.param fsel=0
.param tclk=1u iset=30m vset={vdd}
.include $ROOT/benches/preset.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})
iload fb 0 30m

* 10 whole cycles after the preset has settled
.save v(fb) v(vin) v(pvin) v(lx) v(xdut.gp) i(vpvin) i(vavin)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 40u
wrdata efficiency.dat v(fb) v(pvin) v(lx) v(xdut.gp)
let power = v(vin)*(i(vpvin) + i(vavin))
meas tran pin avg power from=30u to=40u
meas tran vout avg v(fb) from=30u to=40u
let efficiency_pct = 100*vout*30m/pin
let pin_mw = 1e3*pin
echo "efficiency_pct = $&efficiency_pct %"
echo "input_mw = $&pin_mw mW"
.endc
.end
