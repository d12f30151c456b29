* follower step at 150 pF, the transistors or the averaged model as the device
.param level=0.5 cload=150p start_offset=0
.csparam tstop=500u
.csparam tstep=10n
* run.spice holds the corner, the device between vdd, en, inp and out, and pd (its loop
* clock, or 0 V for the model)
.include run.spice

vdd vdd 0 {vdd}

* EN through a source resistance and a 1 us edge
venable enable_source 0 pwl(0 0 1u 0 2u {vdd})
renable enable_source en 10k

* 10 mV input step at 188 us, as in the step bench
vin src 0 pwl(0 {level*vdd} 188u {level*vdd} 189u {level*vdd+0.01})
rin src inp 100k

cl out 0 {cload}
* the model starts where it rests, at the dead-zone edge nearest the input
.ic v(out)={level*vdd+start_offset}

.control
pre_osdi rotor_ota_avg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata step.dat v(out) v(src) v(pd) v(vdd)
echo follower_step deck finished
quit
.endc
.end
