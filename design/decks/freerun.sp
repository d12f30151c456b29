* rotor_ota free-running at one input level, OUT held, differential input during one window
.param vdd=0.5 level=0.5 vd=0 ton=1 toff=2 edge=1n

vdd vdd 0 {vdd}
vinp inp 0 pwl(0 {level*vdd} {ton} {level*vdd} {ton+edge} {level*vdd+vd/2} {toff} {level*vdd+vd/2} {toff+edge} {level*vdd})
vinn inn 0 pwl(0 {level*vdd} {ton} {level*vdd} {ton+edge} {level*vdd-vd/2} {toff} {level*vdd-vd/2} {toff+edge} {level*vdd})
vhold out 0 {level*vdd}
xota vdd 0 vdd inp inn out rotor_ota

* start in the pull-up phase with both MUL at VSS
.ic v(xota.mulp)=0 v(xota.muln)=0 v(xota.pd)=0

.save v(xota.pd) v(xota.eq) v(xota.mulp) v(xota.muln) v(xota.mulbp) v(xota.mulbn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata freerun.txt v(xota.pd) v(xota.eq) v(xota.mulp) v(xota.muln) v(xota.mulbp) v(xota.mulbn)
echo design deck finished
quit
.endc
