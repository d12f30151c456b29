* offset of the follower at mid-supply
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=15p level=0.5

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

* 130 us for EN and settling at ss, then the 70 us window
vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={level*vdd}

.save v(out) v(src) v(xdut.xota.pd) v(vdd)
.control
set num_threads=1
tran $&maxstep 200u 0 $&maxstep
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(out) v(src) v(xdut.xota.pd) v(vdd)
.endc
.end
