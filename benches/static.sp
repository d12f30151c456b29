* static error of one follower at 50, 10 and 90% of supply in turn
.include ../blocks/rotor_follower.spice
.param vdd=0.5 cload=150p level=0.5

* supply and enable
vdd vdd 0 {vdd}
venable ramp 0 pwl(0 0 1u 0 2u 1)
ben en 0 v=v(vdd)*v(ramp)

* one part sees all three levels, so its own mismatch is what the mid-supply offset removes
vin src 0 pwl(0 {0.5*vdd} 150u {0.5*vdd} 151u {0.1*vdd} 300u {0.1*vdd} 301u {0.9*vdd})
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={0.5*vdd}

.save v(vdd) v(src) v(out) v(xdut.xota.pd)
.control
set num_threads=1
tran 10n 450u 0 10n
set wr_singlescale
set wr_vecnames
wrdata static.dat v(vdd) v(src) v(out) v(xdut.xota.pd)
.endc
.end
