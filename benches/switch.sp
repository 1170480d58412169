power switch on-resistance and gate charge
vin pvin 0 {vdd}

* STATIC ON-RESISTANCE
vgate gate 0 0
xswitch pvin gate lx power_switch
iload lx 0 50m

* GATE CHARGE THROUGH THE DRIVER
vdrive in 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rdrive in in_r 50
ven en 0 {vdd}
xdriver pvin 0 in_r en gp_drv driver
vsense gp_drv gp_sw 0
xswitch2 pvin gp_sw lx2 power_switch
cgp gp_sw 0 50f
rlx lx2 0 24

.control
op
let ron = (v(pvin) - v(lx)) / 50m
echo "ron_ohm = $&ron ohm"
save i(vsense) v(gp_sw) v(pvin)
let qon = 0
let qoff = 0
tran 0.1n 700n
meas tran qon integ i(vsense) from=90n to=350n
meas tran qoff integ i(vsense) from=590n to=700n
meas tran supply find v(pvin) at=50n
if qon = 0 or qoff = 0
  echo "gate charge measure failed"
  quit 1
end
let qg_nc = abs(qon) * 1e9
let cg = abs(qon) / supply * 1e12
echo "qg_nc = $&qg_nc nC"
echo "cgate_pf = $&cg pF"
.endc
.end
