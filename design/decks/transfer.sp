* rotor_ota free-running with OUT held, open-loop transfer over a staircase of vD
.param vdd=0.5 level=0.5 dwell=10u edge=1n rsource=100k

* supply and enable
* EN falls after the last step, so the run ends with the core stopped and INP's leakage alone
vdd vdd 0 {vdd}
venable en 0 pwl(0 {vdd} {10*dwell} {vdd} {10*dwell+edge} 0)

* vD staircase 0, +1, -1, +2, -2, +5, -5, +10, -10 mV, then 0 with EN low
vsource src out pwl(0 0
+ {1*dwell} 0 {1*dwell+edge} 1m
+ {2*dwell} 1m {2*dwell+edge} -1m
+ {3*dwell} -1m {3*dwell+edge} 2m
+ {4*dwell} 2m {4*dwell+edge} -2m
+ {5*dwell} -2m {5*dwell+edge} 5m
+ {6*dwell} 5m {6*dwell+edge} -5m
+ {7*dwell} -5m {7*dwell+edge} 10m
+ {8*dwell} 10m {8*dwell+edge} -10m
+ {9*dwell} -10m {9*dwell+edge} 0)
rsource src inp {rsource}

* OUT held at the level; i(vhold) is the core's output current, positive when it raises OUT
vhold out 0 {level*vdd}
xota vdd 0 en inp out out rotor_ota

* start in the pull-up phase with both MUL at VSS
.ic v(xota.mulp)=0 v(xota.muln)=0 v(xota.pd)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xota.pd) v(xota.mulbp) v(xota.mulbn) v(src) v(inp) i(vhold) i(vdd) $probes
tran $tmax $tstop 0 $tmax
wrdata transfer.txt v(xota.pd) v(xota.mulbp) v(xota.mulbn) v(src) v(inp) i(vhold) i(vdd) $probes
echo design deck finished
quit
.endc
