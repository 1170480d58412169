clock_late
.include $ROOT/benches/board.inc
.include $ROOT/cells/katydid_buck.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/simulator.inc
.param fsel=0
.param tclk=1u

* clock starts 100 us after EN, once soft-start has ended, no load
vin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
vclk clk_src 0 pulse(0 {vdd} 101u 5n 5n {tclk/2 - 5n} {tclk})

.save v(fb) v(pvin) v(lx) v(xdut.gp)
.control
set wr_singlescale
set wr_vecnames
tran $converter_step 160u
wrdata clock_late.dat v(fb) v(pvin) v(lx) v(xdut.gp)
.endc
.end
