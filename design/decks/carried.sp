* rotor_ota open loop, differential input during one phase
.param vdd=0.5 vd=0 ton=1 toff=2 edge=1n

vdd vdd 0 {vdd}
vinp inp 0 pwl(0 {vdd/2} {ton} {vdd/2} {ton+edge} {vdd/2+vd/2} {toff} {vdd/2+vd/2} {toff+edge} {vdd/2})
vinn inn 0 pwl(0 {vdd/2} {ton} {vdd/2} {ton+edge} {vdd/2-vd/2} {toff} {vdd/2-vd/2} {toff+edge} {vdd/2})
xota vdd 0 vdd inp inn out rotor_ota

* start in the pull-up phase with both MUL at VSS
.ic v(xota.mulp)=0 v(xota.muln)=0 v(xota.pd)=0

.save v(xota.pd) v(xota.mulbp) v(xota.mulbn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata carried.txt v(xota.pd) v(xota.mulbp) v(xota.mulbn)
echo design deck finished
quit
.endc
