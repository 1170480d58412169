* Converter on its board. The deck defines the sources vin, clk_src and en_src, the
* load and the parameters fsel and tclk.

* SUPPLY AMMETERS
vpvin vin pvin_src 0
vavin vin avin_src 0
xboard pvin_src avin_src pvin avin lx fb 0 board

* REFERENCE AND LOGIC INPUTS
vref vref_src 0 1.2
rref vref_src vref 1k
rclk clk_src clk 50
ren en_src en 50
vfsel fsel_src 0 pwl(0 0 5n {fsel*vdd})
rfsel fsel_src fsel 50

xdut pvin avin 0 vref clk en fsel lx fb katydid_buck
