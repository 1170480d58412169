* Settled state for runs that start regulating. The duty is the lower of the CCM
* and DCM values at the load iset, and vc sits that far up a ramp of 1.0 V at 3.3 V.
.param duty_ccm = {(1.2 + iset*2.5)/vdd}
.param duty_dcm = {sqrt(2*4.7u*iset*1.2/(tclk*vdd*(vdd - 1.2)))}
.param vc_settled = {0.45 + min(duty_ccm, duty_dcm)*vdd/3.3}
.ic v(fb)=1.2 v(xdut.comp)={vc_settled} v(xdut.vc)={vc_settled} v(xdut.ss)=1.35
