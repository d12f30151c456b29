* averaged model as a follower of a slow ramp from 2% to 98% of the supply and back, 150 pF
.param cload=150p ramp=1
.csparam tstop=2.2
.csparam tstep=200u
* run.spice holds the supply, the model card and the device between vdd, en, inp and out
.include run.spice

vdd vdd 0 {vdd}
venable enable_source 0 pwl(0 0 1u 0 2u {vdd})
renable enable_source en 10k

* 0.1 s at 2%, up in ramp seconds, 0.1 s at 98%, down in ramp seconds
vin src 0 pwl(0 {0.02*vdd} 0.1 {0.02*vdd} {0.1+ramp} {0.98*vdd} {0.2+ramp} {0.98*vdd} {0.2+2*ramp} {0.02*vdd})
rin src inp 100k

cl out 0 {cload}
.ic v(out)={0.02*vdd}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
pre_osdi rotor_ota_avg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata linearity.dat v(out) v(src)
echo linearity deck finished
quit
.endc
.end
