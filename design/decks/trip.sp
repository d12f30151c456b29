* DC transfer of a lone trip_inverter
.param vdd=0.5

vdd vdd 0 {vdd}
vfraction fraction 0 0
etrip tin 0 fraction 0 {vdd}
xtrip vdd 0 tin tout trip_inverter

.save v(tin) v(tout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfraction 0 1 $step
wrdata trip.txt v(tin) v(tout)
echo design deck finished
quit
.endc
