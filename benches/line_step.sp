line_step
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/simulator.inc
.param fsel=1 iload=5m
.param tclk={1u/(1 + fsel)} iset={iload} vset=3.3
.include $ROOT/benches/preset.inc

* 3.3 to 3.6 V with a 1 us edge, at every corner
vin vin 0 pwl(0 3.3 50u 3.3 51u 3.6)
ven en_src 0 3.3
vclk clk_src 0 pulse(0 3.3 0.2u 5n 5n {tclk/2 - 5n} {tclk})
iload fb 0 {iload}

.save v(fb) v(pvin) v(lx) v(xdut.gp)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 80u
wrdata line_step.dat v(fb) v(pvin) v(lx) v(xdut.gp)
.endc
.end
