* static error of one follower at 50, 10 and 90% of supply in turn
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5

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

* one part sees all three levels, so its own mismatch is what the mid-supply offset removes
* The 50% segment also covers EN rising at ss, and the 90% segment the longest slew.
* Each segment ends in a 70 us window.
vin src 0 pwl(0 {0.5*vdd} 180u {0.5*vdd} 181u {0.1*vdd} 335u {0.1*vdd} 336u {0.9*vdd})
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={0.5*vdd}

.save v(vdd) v(src) v(out) v(xdut.xota.pd)
.control
set num_threads=1
tran $&maxstep 500u 0 $&maxstep
set wr_singlescale
set wr_vecnames
wrdata static.dat v(vdd) v(src) v(out) v(xdut.xota.pd)
.endc
.end
