* free-running rotor_ota, differential input during one phase
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 level=0.5 vd=0 ton=1 toff=2 edge=1n

vdd vdd 0 {vdd}

* EN from the kit's strongest inverter, high from the start so it can't overwrite the presets
venable enable_source 0 0
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

vinp inp 0 pwl(0 {level*vdd} {ton} {level*vdd} {ton+edge} {level*vdd+vd/2} {toff} {level*vdd+vd/2} {toff+edge} {level*vdd})
vinn inn 0 pwl(0 {level*vdd} {ton} {level*vdd} {ton+edge} {level*vdd-vd/2} {toff} {level*vdd-vd/2} {toff+edge} {level*vdd})
vhold out 0 {level*vdd}
xota vdd 0 en inp inn out rotor_ota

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
