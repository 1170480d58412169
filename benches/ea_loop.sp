ea_loop

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply avin 0.1
csupply avin 0 4.7u
ibias ibias 0 10u

* INPUTS
vreference refsrc 0 1.2
rreference refsrc inp 1k
vsoftstart sssrc 0 1.5
rsoftstart sssrc inss 1k

* AMPLIFIER
xdut avin 0 inp inss inn out ibias ea

* LOOP BREAK
* The inductor closes the loop at DC and the capacitor injects the test signal at inn,
* a gate, so the break does not load the loop.
lbreak out inn 1G
cbreak inn inject 1G
vinject inject 0 dc 0 ac 1

* REAL LOAD
* Network copy with its inverting node held at the virtual-ground level.
vfeedback fbsrc 0 1.2
rfeedback fbsrc fb 0.01
vvirtual virtual 0 1.2
xnetwork fb virtual out vc type3
cvc vc 0 80f $ comparator gate and wire

.control
save out inn
ac dec 100 1 1g
let loopgain = -v(out)/v(inn)
let magdb = db(loopgain)
let phasedeg = 180/pi*cph(loopgain)
let gain_db = magdb[0]
let unity = -1
let phase = 1000
let unitylast = -1
meas ac unity when magdb=0
meas ac phase find phasedeg when magdb=0
meas ac unitylast when magdb=0 cross=last
if unity < 0
  echo "ea_loop: no unity crossing"
  quit 1
end
if phase > 999
  echo "ea_loop: no phase at unity"
  quit 1
end
* A later crossing means the magnitude comes back above 0 dB, which counts as a failure.
if unitylast > unity*1.001
  echo "ea_loop: second unity crossing at $&unitylast Hz"
  quit 1
end
let phase_margin_deg = 180 + phase
let gbw_mhz = unity/1e6
echo "gain_db = $&gain_db dB"
echo "gbw_mhz = $&gbw_mhz MHz"
echo "phase_margin_deg = $&phase_margin_deg deg"
.endc
.end
