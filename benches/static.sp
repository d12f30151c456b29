* static error of three followers at 10, 50 and 90% of supply
.include ../blocks/rotor_follower.spice
.param vdd=0.5 cload=150p level=0.5

* supply and enable
vdd vdd 0 {vdd}
venable ramp 0 pwl(0 0 1u 0 2u 1)
ben en 0 v=v(vdd)*v(ramp)

* 10% of supply
vin10 src10 0 {0.1*vdd}
rin10 src10 inp10 100k
cl10 out10 0 {cload}
xdut10 vdd 0 en inp10 out10 rotor_follower

* 50% of supply
vin50 src50 0 {0.5*vdd}
rin50 src50 inp50 100k
cl50 out50 0 {cload}
xdut50 vdd 0 en inp50 out50 rotor_follower

* 90% of supply
vin90 src90 0 {0.9*vdd}
rin90 src90 inp90 100k
cl90 out90 0 {cload}
xdut90 vdd 0 en inp90 out90 rotor_follower

.ic v(out10)={0.1*vdd} v(out50)={0.5*vdd} v(out90)={0.9*vdd}

.save v(vdd) v(src10) v(out10) v(xdut10.xota.pd) v(src50) v(out50) v(xdut50.xota.pd) v(src90) v(out90) v(xdut90.xota.pd)
.control
set num_threads=1
tran 10n 150u 0 10n
set wr_singlescale
set wr_vecnames
wrdata static.dat v(vdd) v(src10) v(out10) v(xdut10.xota.pd) v(src50) v(out50) v(xdut50.xota.pd) v(src90) v(out90) v(xdut90.xota.pd)
.endc
.end
