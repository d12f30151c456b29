* boosted rail start-up and EN low: rotor_ota free-running with OUT held, VB and the pump nodes preset
.param vdd=0.45 level=0.5 preset=1 tstop=300u toff=200u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../blocks/rotor_ota.spice
.temp 0

* supply, input and enable
* EN stays high from the start so it can't overwrite the presets, and falls at toff
vdd vdd 0 {vdd}
venable en 0 pwl(0 {vdd} {toff} {vdd} {toff+1n} 0)
vhold out 0 {level*vdd}
vin src 0 {level*vdd}
rin src inp 100k
xota vdd 0 en inp out out rotor_ota

* pump nodes at one rail, MUL at VSS, PD low
.ic v(xota.vb)={preset*vdd} v(xota.gu)={preset*vdd} v(xota.gd)={preset*vdd}
.ic v(xota.xpump.bu)={preset*vdd} v(xota.xpump.bd)={preset*vdd}
.ic v(xota.mulp)=0 v(xota.muln)=0 v(xota.pd)=0

.control
set num_threads=1
.options method=gear
tran 10n {tstop}
meas tran first_edge when v(xota.pd)={vdd/2} rise=1
meas tran tenth_edge when v(xota.pd)={vdd/2} rise=10
meas tran vb_running find v(xota.vb) at={toff-1u}
meas tran supply_running avg i(vdd) from={toff-50u} to={toff}
meas tran supply_off avg i(vdd) from={tstop-20u} to={tstop}
meas tran vb_off find v(xota.vb) at={tstop}
meas tran mul_off find v(xota.mulp) at={tstop}
echo design deck finished
quit
.endc
.end
