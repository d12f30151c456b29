* C-element slopes at one input level, pull-up and pull-down
.param vdd=0.5 level=0.5 cmul=1f cmulb=1.5f

vdd vdd 0 {vdd}
vin in 0 {level*vdd}
vhigh high 0 {vdd}

* pull-up pair, PD held low, MUL starting at VSS
xcepu vdd 0 in in 0 mulpu c_element
xcenu vdd 0 in in 0 mulnu c_element
xtipu vdd 0 mulpu mulbpu trip_inverter
xtinu vdd 0 mulnu mulbnu trip_inverter
xequ vdd 0 0 mulpu mulnu equaliser
cmulpu mulpu 0 {cmul}
cmulnu mulnu 0 {cmul}
cmulbpu mulbpu 0 {cmulb}
cmulbnu mulbnu 0 {cmulb}

* pull-down pair, PD held high, MUL starting at VDD
xcepd vdd 0 in in high mulpd c_element
xcend vdd 0 in in high mulnd c_element
xtipd vdd 0 mulpd mulbpd trip_inverter
xtind vdd 0 mulnd mulbnd trip_inverter
xeqd vdd 0 0 mulpd mulnd equaliser
cmulpd mulpd 0 {cmul}
cmulnd mulnd 0 {cmul}
cmulbpd mulbpd 0 {cmulb}
cmulbnd mulbnd 0 {cmulb}

* trip point of a lone trip inverter
vfraction fraction 0 0
etrip tin 0 fraction 0 {vdd}
xtrip vdd 0 tin tout trip_inverter

.ic v(mulpu)=0 v(mulnu)=0 v(mulpd)={vdd} v(mulnd)={vdd}
.save v(mulpu) v(mulpd) v(tout) v(tin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfraction 0 1 0.0005
wrdata trip.txt v(tin) v(tout)
tran $tmax $tstop 0 $tmax
wrdata ramps.txt v(mulpu) v(mulpd)
echo design deck finished
quit
.endc
