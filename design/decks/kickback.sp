* rotor_follower at mid-supply from a resistive source, kickback into INP
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 rsource=100k cload=15p

vdd vdd 0 {vdd}

* EN from the kit's strongest inverter, high from the start so it can't overwrite the presets
venable enable_source 0 0
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

vsource src 0 {vdd/2}
rsource src inp {rsource}
cload out 0 {cload}
xdut vdd 0 en inp out rotor_follower

* hold node at the input, C-elements starting a pull-up phase from VSS
.ic v(out)={vdd/2}
.ic v(xdut.xota.mulp)=0 v(xdut.xota.muln)=0 v(xdut.xota.pd)=0

* tighter tolerance, because the shift under test is a fraction of a millivolt
.options reltol=1e-4

.save v(src) v(inp) v(out) v(xdut.xota.pd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata kickback.txt v(src) v(inp) v(out) v(xdut.xota.pd)
echo design deck finished
quit
.endc
