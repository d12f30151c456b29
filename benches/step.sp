* step response of the follower, rising and then falling
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5 rising=1

* maximum time step, chosen per corner, which the supply tells apart
.param maxstep={vdd < 0.475 ? 5n : (vdd < 0.525 ? 2.5n : 1.25n)}
.csparam maxstep={maxstep}

* supply
vdd vdd 0 {vdd}

* EN from the kit's strongest inverter
* The hd cells pull up through pfet_01v8_hvt, so at ss even clkinv_16 takes tens of
* microseconds to raise EN, and an inv_1 would not raise it within the run.
venable enable_source 0 pwl(0 {vdd} 1u {vdd} 2u 0)
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

* 10 mV input step at 188 us, up from the level or back down to it
* The step leaves 241 us to settle before the last 70 us window, three time constants
* of a 2 kHz loop.
.param step_low={level*vdd} step_high={level*vdd+0.01}
.param step_from={rising*step_low+(1-rising)*step_high} step_to={rising*step_high+(1-rising)*step_low}
vin src 0 pwl(0 {step_from} 188u {step_from} 189u {step_to})
rin src inp 100k

cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={step_from}

.save v(out) v(src) v(xdut.xota.pd) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran $&maxstep 500u 0 $&maxstep
wrdata step_rise.dat v(out) v(src) v(xdut.xota.pd) v(vdd)

* same sample, falling step
alterparam rising=0
reset
tran $&maxstep 500u 0 $&maxstep
wrdata step_fall.dat v(out) v(src) v(xdut.xota.pd) v(vdd)
.endc
.end
