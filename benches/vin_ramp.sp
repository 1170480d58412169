vin_ramp
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/simulator.inc
.param fsel=0
.param tclk=1u

* VIN from 0 in 300 us with EN tied high, no load
vin vin 0 pwl(0 0 300u {vdd})
ven en_src 0 pwl(0 0 300u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0.2u 5n 5n {tclk/2 - 5n} {tclk})

.save v(fb) v(pvin) v(lx) v(xdut.gp)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 400u
wrdata vin_ramp.dat v(fb) v(pvin) v(lx) v(xdut.gp)
.endc
.end
