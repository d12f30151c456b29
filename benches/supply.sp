* supply rejection of the follower, 20 mV supply step
.include ../blocks/rotor_follower.spice
.param vdd=0.5 cload=150p level=0.5

* supply steps by +20 mV at 200 us, enable follows it
vdd vdd 0 pwl(0 {vdd} 200u {vdd} 201u {vdd+0.02})
venable ramp 0 pwl(0 0 1u 0 2u 1)
ben en 0 v=v(vdd)*v(ramp)

* input held at the nominal mid-supply
vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={level*vdd}

.save v(out) v(xdut.xota.pd) v(vdd)
.control
set num_threads=1
tran 10n 500u 0 10n
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(out) v(xdut.xota.pd) v(vdd)
.endc
.end
