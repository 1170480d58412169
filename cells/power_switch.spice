.subckt power_switch pvin gp lx
xswitch lx gp pvin pvin sg13_hv_pmos w=10000u l=0.4u ng=1000 $ 10 mm at minimum hv length, 0.84 ohm at ss 3.0 V 125 C
.ends power_switch
