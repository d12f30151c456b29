* large-signal following and supply power at a DC input
.include ../blocks/rotor_follower.spice
.param vdd=0.5 cload=150p level=0.5

* supply and enable
vdd vdd 0 {vdd}
venable ramp 0 pwl(0 0 1u 0 2u 1)
ben en 0 v=v(vdd)*v(ramp)

vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={0.5*vdd}

.save v(out) v(src) v(xdut.xota.pd) v(vdd) i(vdd)
.control
set num_threads=1
tran 10n 500u 0 10n
set wr_singlescale
set wr_vecnames
wrdata level.dat v(out) v(src) v(xdut.xota.pd) v(vdd) i(vdd)
.endc
.end
