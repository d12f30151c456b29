* rotor_follower with EN low, hold-node droop and supply current
.param vdd=0.5 level=0.5 cload=150p

vdd vdd 0 {vdd}

* EN held low through a source resistance, so the loop never starts
venable enable_source 0 0
renable enable_source en 10k

vsource src 0 {level*vdd}
rsource src inp 100k
cload out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={level*vdd}

.save v(out) i(vdd)

.control
set num_threads=1
tran $tmax $tstop 0 $tmax
meas tran out_start find v(out) at=$tstart
meas tran out_stop find v(out) at=$tstop
meas tran supply_current avg i(vdd) from=$tstart to=$tstop
echo design deck finished
quit
.endc
