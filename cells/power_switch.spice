.subckt power_switch pvin gp lx
* 250 fingers of 40 um. Drawn as 1000 fingers of 10 um, the model's gate
* resistance fell to a few milliohm and ngspice stopped at the first turn-on.
xswitch lx gp pvin pvin sg13_hv_pmos w=10000u l=0.4u ng=250 $ 10 mm at minimum hv length, under 1 ohm at ss 3.0 V 125 C
.ends power_switch
