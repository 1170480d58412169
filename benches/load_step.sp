load_step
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

* 5 to 50 mA with a 100 ns edge
iload fb 0 pwl(0 5m 30u 5m 30.1u 50m)

.save v(fb) v(pvin) v(lx) v(xdut.gp) v(xdut.xuv.out2)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 50u
wrdata load_step.dat v(fb) v(pvin) v(lx) v(xdut.gp) v(xdut.xuv.out2)
.endc
.end
