* rotor_follower at mid-supply from a resistive source, kickback into INP
.param vdd=0.5 rsource=100k cload=15p

* enable high from the start, so it can't overwrite the presets
vdd vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source en 10k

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
