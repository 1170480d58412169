vin_ramp
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/gear.inc
.param fsel=0
.param tclk=1u

* VIN from 0 in 1 ms with EN tied high, no load
vin vin 0 pwl(0 0 1m {vdd})
ven en_src 0 pwl(0 0 1m {vdd})
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})

.save v(fb) v(pvin) v(lx) v(xdut.gp)
.control
set wr_singlescale
set wr_vecnames
tran 20n 1.05m 0 5n
wrdata vin_ramp.dat v(fb) v(pvin) v(lx) v(xdut.gp)
.endc
.end
