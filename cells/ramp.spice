.subckt ramp avin vss clk fsel en ibias iref ramp blank peak

* VIN TAP
* Eleven equal rhigh units put the tap at 4/11 of avin, 1.2 V at 3.3 V. Only the
* ratio matters, so the high sheet keeps the divider near 1 uA.
xdiv1 avin div1 vss rhigh w=0.5u l=100u b=0
xdiv2 div1 div2 vss rhigh w=0.5u l=100u b=0
xdiv3 div2 div3 vss rhigh w=0.5u l=100u b=0
xdiv4 div3 div4 vss rhigh w=0.5u l=100u b=0
xdiv5 div4 div5 vss rhigh w=0.5u l=100u b=0
xdiv6 div5 div6 vss rhigh w=0.5u l=100u b=0
xdiv7 div6 tap vss rhigh w=0.5u l=100u b=0
xdiv8 tap div8 vss rhigh w=0.5u l=100u b=0
xdiv9 div8 div9 vss rhigh w=0.5u l=100u b=0
xdiv10 div9 div10 vss rhigh w=0.5u l=100u b=0
xdiv11 div10 vss vss rhigh w=0.5u l=100u b=0

* VIN/R AMPLIFIER
* The bias block's 10 uA sink is the pair's tail, so the amplifier costs no current
* of its own. The tap sits near 1.1 V at 3.0 V, which leaves the sink about 0.3 V.
xamp_ref amp_mirror tap ibias vss sg13_hv_nmos w=20u l=1u ng=4      $ weak inversion, low gate-source drop
xamp_in amp_out force ibias vss sg13_hv_nmos w=20u l=1u ng=4        $ matched to xamp_ref
xamp_diode amp_mirror amp_mirror avin avin sg13_hv_pmos w=4u l=4u   $ mirror load
xamp_load amp_out amp_mirror avin avin sg13_hv_pmos w=4u l=4u       $ matched to xamp_diode
xamp_comp amp_out vss cap_cmim w=26u l=26u                         $ 1 pF, the loop's one pole

* V TO I
* While disabled the bias block's currents are off, so both switches give the loop's
* nodes a level and the converter decks that start disabled find their operating point.
xmirror_off mirror en avin avin sg13_hv_pmos w=0.5u l=0.5u $ charging mirror off while disabled
xamp_off amp_out en_n vss vss sg13_hv_nmos w=0.5u l=0.5u $ follower off while disabled
xpass mirror amp_out force vss sg13_hv_nmos w=4u l=1u               $ follower, no gain inside the loop
xforce force vss vss rppd w=0.5u l=460u b=0                         $ about 230 kohm, 5.2 uA at 1.2 V

* CHARGING MIRROR
* Narrow devices keep the drain junctions on the ramp small.
xmirror mirror mirror avin avin sg13_hv_pmos w=5u l=4u              $ diode
xcharge ramp mirror avin avin sg13_hv_pmos w=5u l=4u               $ 1 MHz branch, 1:1
xfast fast mirror avin avin sg13_hv_pmos w=5.25u l=4u              $ 1.05x, total 2.05x at 2 MHz
xfast_switch ramp fsel_n fast avin sg13_hv_pmos w=2u l=0.4u        $ switches the FSEL branch
xcap ramp floor cap_cmim w=50.2u l=50.2u                           $ 3.8 pF, with hold Vp 1.05 V at 3.3 V

* FLOOR
* The capacitor returns its charging current into floor, and copies of that current
* leave floor again, so only the iref copy flows in the pedestal resistor and the
* valley stays at VREF times a ratio of rppd.
xiref iref iref avin avin sg13_hv_pmos w=8u l=4u ng=4              $ 10 uA diode for the bias block
xpedestal_source floor iref avin avin sg13_hv_pmos w=4u l=4u ng=2  $ 5 uA, half of iref
xpedestal floor vss vss rppd w=0.5u l=180u b=0                     $ 90 kohm, 0.45 V at 5 uA
xsink_feed sink_bias mirror avin avin sg13_hv_pmos w=2.5u l=4u    $ half of the charging current
xsink_diode sink_bias sink_bias vss vss sg13_hv_nmos w=2.5u l=4u  $ nmos reference
xsink floor sink_bias vss vss sg13_hv_nmos w=5u l=4u              $ takes the 1 MHz branch back out
xsink_fast sink_fast sink_bias vss vss sg13_hv_nmos w=5.25u l=4u  $ and the FSEL branch
xsink_switch floor fsel sink_fast vss sg13_hv_nmos w=2u l=0.45u    $ in step with xfast_switch
* The reset hands the ramp node's own wire and gate charge to floor, so floor needs
* a capacitor well above that load to stay put.
xfloor floor vss cap_cmim w=63u l=63u                              $ 6 pF, about 40 times the ramp node's load

* FSEL INPUT
xfsel_inv avin vss fsel fsel_n ramp_inv wn=1u wp=2u

* RESET SWITCH
xidle ramp en avin avin sg13_hv_pmos w=0.5u l=0.5u $ holds the ramp at its top while disabled
xreset ramp reset floor vss sg13_hv_nmos w=8u l=0.45u ng=2        $ 4.5 pF emptied in a few ns

* RESET ONE-SHOT
xclk_inv avin vss clk clk_n ramp_inv wn=1u wp=2u
xclk_buf avin vss clk_n clk_d ramp_inv wn=1u wp=2u
* A small capacitor and a long-channel first inverter keep the charge each edge
* draws from avin low.
xdelay_res clk_n delay vss rppd w=0.5u l=207u b=0                  $ 108 kohm
xdelay_cap delay vss cap_cmim w=11.8u l=11.8u                      $ 0.21 pF, reset near 25 ns
xdelay_inv avin vss delay delay_n ramp_inv wn=0.5u wp=1u nlen=2u plen=2u
xdelay_buf avin vss delay_n delay_d ramp_inv wn=1u wp=2u
xgate_p1 reset_n clk_d avin avin sg13_hv_pmos w=2u l=0.4u          $ NAND3 pull-ups
xgate_p2 reset_n delay_d avin avin sg13_hv_pmos w=2u l=0.4u        $ NAND3 pull-up
xgate_p3 reset_n en avin avin sg13_hv_pmos w=2u l=0.4u            $ en low blocks the reset, ramp rises to its top
xgate_n1 reset_n clk_d stack1 vss sg13_hv_nmos w=3u l=0.45u        $ three in series, 1.5 times wider
xgate_n2 stack1 delay_d stack2 vss sg13_hv_nmos w=3u l=0.45u       $ series stack
xgate_n3 stack2 en vss vss sg13_hv_nmos w=3u l=0.45u               $ series stack

* RESET DELAY
* The switch closes four slow stages after the NAND, and the peak transfer runs in
* that gap, before the reset disturbs floor.
xstart avin vss reset_n start ramp_inv wn=0.5u wp=1u nlen=2u plen=2u
xlate1 avin vss start late1 ramp_inv wn=0.5u wp=1u nlen=2u plen=2u
xlate2 avin vss late1 late2 ramp_inv wn=0.5u wp=1u nlen=2u plen=2u
xlate3 avin vss late2 late_n ramp_inv wn=0.5u wp=1u nlen=2u plen=2u
xreset_drv avin vss late_n reset ramp_inv wn=4u wp=8u
xblank avin vss reset blank ramp_inv wn=2u wp=4u

* PEAK REPLICA
* A held sample of the real peak, because a computed one would carry the mirror's and
* the capacitor's errors. hold is part of the ramp capacitor until the NAND fires. It
* then shares its charge with peak before the reset switch closes, is emptied while
* the switch is closed and rejoins the ramp before the switch opens, so no charge
* of it reaches the ramp or floor. hold is four times the peak capacitor, so peak
* settles within two or three clock periods.
xtrack ramp reset_n tracked vss sg13_hv_nmos w=4u l=0.45u         $ opens first; hold lags the ramp by about 2 ns
xtrack_enable tracked en hold vss sg13_hv_nmos w=8u l=0.45u        $ open while disabled, so the ramp rises to its top
xhold hold floor cap_cmim w=23.1u l=23.1u                         $ 0.8 pF
xshare_a hold start share vss sg13_hv_nmos w=2u l=0.45u           $ transfer between the NAND and the switch
xshare_b share late_n peak vss sg13_hv_nmos w=2u l=0.45u          $ series with xshare_a
xclear hold reset floor vss sg13_hv_nmos w=1u l=0.45u            $ empties hold while the switch is closed
xpeak peak vss cap_cmim w=11.5u l=11.5u                           $ 0.2 pF
* peak is grounded while disabled, so it has a defined level at the operating point.
* The replica then settles from below, where the nmos transfer switches are fast.
* From above they slew, and take six clock periods.
xen_inv avin vss en en_n ramp_inv wn=0.5u wp=1u
xpeak_release peak en_n vss vss sg13_hv_nmos w=0.5u l=4u          $ long for little leakage when off
* hold is emptied too, because the open track path leaves it with no other level.
xhold_release hold en_n floor vss sg13_hv_nmos w=0.5u l=4u        $ matched to xpeak_release

* WIRE LOADS
cwire_div1 div1 vss 1f $ 5 um of metal 1
cwire_div2 div2 vss 1f $ 5 um of metal 1
cwire_div3 div3 vss 1f $ 5 um of metal 1
cwire_div4 div4 vss 1f $ 5 um of metal 1
cwire_div5 div5 vss 1f $ 5 um of metal 1
cwire_div6 div6 vss 1f $ 5 um of metal 1
cwire_tap tap vss 3f $ 20 um of metal 1
cwire_div8 div8 vss 1f $ 5 um of metal 1
cwire_div9 div9 vss 1f $ 5 um of metal 1
cwire_div10 div10 vss 1f $ 5 um of metal 1
cwire_amp_mirror amp_mirror vss 2f $ 15 um of metal 1
cwire_amp_out amp_out vss 3f $ 20 um of metal 1
cwire_force force vss 5f $ 30 um of metal 1
cwire_mirror mirror vss 8f $ 50 um of metal 2
cwire_fast fast vss 2f $ 10 um of metal 1
cwire_floor floor vss 8f $ 50 um of metal 2
cwire_sink_bias sink_bias vss 5f $ 30 um of metal 1
cwire_sink_fast sink_fast vss 1f $ 5 um of metal 1
cwire_fsel_n fsel_n vss 3f $ 20 um of metal 1
cwire_reset reset vss 6f $ 40 um of metal 2
cwire_start start vss 3f $ 20 um of metal 1
cwire_late1 late1 vss 1f $ 5 um of metal 1
cwire_late2 late2 vss 1f $ 5 um of metal 1
cwire_late_n late_n vss 3f $ 20 um of metal 1

cwire_clk_n clk_n vss 8f $ 50 um of metal 1
cwire_clk_d clk_d vss 6f $ 40 um of metal 1
* The wire adds under 1% to xdelay_cap, which sets the one-shot width.
cwire_delay delay vss 5f $ 30 um of metal 1
cwire_delay_n delay_n vss 5f $ 30 um of metal 1
cwire_delay_d delay_d vss 6f $ 40 um of metal 1
cwire_reset_n reset_n vss 6f $ 40 um of metal 1
cwire_stack1 stack1 vss 1f $ 5 um of metal 1
cwire_stack2 stack2 vss 1f $ 5 um of metal 1

cwire_hold hold vss 3f $ 20 um of metal 1
cwire_tracked tracked vss 1f $ 5 um of metal 1
cwire_share share vss 1f $ 5 um of metal 1
cwire_en_n en_n vss 2f $ 10 um of metal 1
.ends ramp

.subckt ramp_inv avin vss in out wn=1u wp=2u nlen=0.45u plen=0.4u
xp out in avin avin sg13_hv_pmos w={wp} l={plen}                     $ size set by each stage
xn out in vss vss sg13_hv_nmos w={wn} l={nlen}                       $ size set by each stage
.ends ramp_inv
