* averaged model as a follower of a 20 Hz sine over 80% of the supply, 150 pF
.param cload=150p frequency=20 swing=0.8
.csparam tstop=200m
.csparam tstep=5u
* run.spice holds the supply, the model card and the device between vdd, en, inp and out
.include run.spice

vdd vdd 0 {vdd}
venable enable_source 0 pwl(0 0 1u 0 2u {vdd})
renable enable_source en 10k

vin src 0 sin({0.5*vdd} {0.5*swing*vdd} {frequency})
rin src inp 100k

cl out 0 {cload}
.ic v(out)={0.5*vdd}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
pre_osdi rotor_ota_avg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata thd.dat v(out) v(src)
echo thd deck finished
quit
.endc
.end
