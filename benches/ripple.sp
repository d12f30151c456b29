* hold-node ripple with a toggling inverter chain on the follower's supply
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5

* maximum time step, chosen per corner, which the supply tells apart
.param maxstep={vdd < 0.475 ? 5n : (vdd < 0.525 ? 2.5n : 1.25n)}
.csparam maxstep={maxstep}

* shared supply behind 10 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* EN from the kit's strongest inverter
* The hd cells pull up through pfet_01v8_hvt, so at ss even clkinv_16 takes tens of
* microseconds to raise EN, and an inv_1 would not raise it within the run.
venable enable_source 0 pwl(0 {vdd} 1u {vdd} 2u 0)
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

* 230 us for EN and settling at ss, then the 70 us window
vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={level*vdd}

* aggressor: 100 kHz from a source with 10 ns edges into eight inv_4
* The chain has its own probe on the shared supply, so its current pulses are read. No hd
* chain toggles at ss, whose pfet_01v8_hvt carries about 8 pA/um at 0.45 V and 0 C, so there
* one inv_1 takes about 74 us to raise the next; the post script reports how many stages
* toggle and what the chain draws at each corner.
vtoggle toggle 0 pulse(0 {vdd} 20u 10n 10n 4.99u 10u)
rtoggle toggle a0 1k
vaggressor vdd vchain 0
xinv1 a0 0 0 vchain vchain a1 sky130_fd_sc_hd__inv_4
xinv2 a1 0 0 vchain vchain a2 sky130_fd_sc_hd__inv_4
xinv3 a2 0 0 vchain vchain a3 sky130_fd_sc_hd__inv_4
xinv4 a3 0 0 vchain vchain a4 sky130_fd_sc_hd__inv_4
xinv5 a4 0 0 vchain vchain a5 sky130_fd_sc_hd__inv_4
xinv6 a5 0 0 vchain vchain a6 sky130_fd_sc_hd__inv_4
xinv7 a6 0 0 vchain vchain a7 sky130_fd_sc_hd__inv_4
xinv8 a7 0 0 vchain vchain a8 sky130_fd_sc_hd__inv_4

.save v(out) v(xdut.xota.pd) v(vdd) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) i(vaggressor)
.control
set num_threads=1
tran $&maxstep 300u 0 $&maxstep
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(out) v(xdut.xota.pd) v(vdd) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) i(vaggressor)

* the same run at half the maximum step, whose ripple must agree within a tenth of the limit
let halfstep = maxstep / 2
tran $&halfstep 300u 0 $&halfstep
wrdata ripple_half.dat v(out) v(xdut.xota.pd) v(vdd)
.endc
.end
