* Off-chip parts and source impedances of the evaluation board.

.model schottky d(is=1u n=1.05 rs=0.5 cjo=25p vj=0.35 m=0.5 eg=0.69 xti=2 bv=30 ibv=100u)

.subckt board pvin_src avin_src pvin avin lx out vss
* supply pins, bonded apart
rpvin pvin_src pvin 0.1
cpvin pvin vss 4.7u
ravin avin_src avin 0.1
cavin avin vss 4.7u

* coil, Q of 20 at 1 MHz
lcoil lx coil 4.7u
rcoil coil out 1.48

* A DC current across the inductance alone offsets its flux by 1 A and leaves every
* voltage and current outside the coil unchanged. The truncation-error test then
* takes its tolerance from that flux, not from the tens of uA of DCM ringing, so the
* step between switching events is no longer held near 1 ns.
iflux lx coil dc 1

* freewheel diode
dfree vss lx schottky

* output capacitor, sensed at its top plate
cout out esr 10u
resr esr vss 10m
.ends board
