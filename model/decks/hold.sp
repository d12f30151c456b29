* rotor_ota with OUT and INN held by sources
.param level=0.5 difference=0 out_shift=0 supply_shift=0
.csparam tstop=60u
.csparam tstep=10n
* run.spice holds the corner's models, the netlist and this point's parameters
.include run.spice

vdd vdd 0 {vdd+supply_shift}
* EN rises after 1 us, so the operating point has the loop stopped
venable enable_source 0 pwl(0 0 1u 0 2u {vdd+supply_shift})
renable enable_source en 10k

vin src 0 {level*vdd+difference}
rin src inp 100k
vinn inn 0 {level*vdd}
vout out 0 {level*vdd+out_shift}
xdut vdd 0 en inp inn out rotor_ota

.save v(xdut.pd) i(vout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata hold.dat v(xdut.pd) i(vout)
echo hold deck finished
quit
.endc
.end
