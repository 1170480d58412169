startup
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/simulator.inc
.param fsel=0
.param tclk=1u

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})
iload fb 0 50m

.save v(fb) v(pvin) v(lx) v(xdut.gp)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 140u
wrdata startup.dat v(fb) v(pvin) v(lx) v(xdut.gp)
.endc
.end
