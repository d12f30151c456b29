* large-signal following and supply power at a DC input
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5

* maximum time step, chosen per corner, which the supply tells apart
.param maxstep={vdd < 0.475 ? 5n : (vdd < 0.525 ? 2.5n : 1.25n)}
.csparam maxstep={maxstep}

* supply
* vcore reads the follower's own current, so the EN inverter's leakage stays out of power_nw.
vdd vdd 0 {vdd}
vcore vdd vdd_core 0

* EN from the kit's strongest inverter
* The hd cells pull up through pfet_01v8_hvt, so at ss even clkinv_16 takes tens of
* microseconds to raise EN, and an inv_1 would not raise it within the run.
venable enable_source 0 pwl(0 {vdd} 1u {vdd} 2u 0)
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

* hold node from mid-supply
* At ss the output slews 180 mV in about 140 us on 150 pF, which leaves about three
* time constants of a 2 kHz loop before the last 70 us window.
vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd_core 0 en inp out rotor_follower
.ic v(out)={0.5*vdd}

.save v(out) v(src) v(xdut.xota.pd) v(vdd) i(vcore)
.control
set num_threads=1
tran $&maxstep 500u 0 $&maxstep
set wr_singlescale
set wr_vecnames
wrdata level.dat v(out) v(src) v(xdut.xota.pd) v(vdd) i(vcore)
.endc
.end
