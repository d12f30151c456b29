* free-running follower at one input level, MUL ramps and PD
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 level=0.5 cload=15p

vdd vdd 0 {vdd}

* EN from the kit's strongest inverter, high from the start so it can't overwrite the presets
venable enable_source 0 0
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

vsource src 0 {level*vdd}
rsource src inp 100k
cload out 0 {cload}
xdut vdd 0 en inp out rotor_follower

* hold node at the input, both C-elements starting a pull-up from VSS
.ic v(out)={level*vdd}
.ic v(xdut.xota.mulp)=0 v(xdut.xota.muln)=0 v(xdut.xota.pd)=0

.save v(xdut.xota.pd) v(xdut.xota.mulp) v(xdut.xota.muln) v(xdut.xota.mulbp) v(xdut.xota.mulbn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata follower.txt v(xdut.xota.pd) v(xdut.xota.mulp) v(xdut.xota.muln) v(xdut.xota.mulbp) v(xdut.xota.mulbn)
echo design deck finished
quit
.endc
