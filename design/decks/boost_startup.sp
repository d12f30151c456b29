* boosted rail start-up and EN low: rotor_ota free-running with OUT held, VB and the pump nodes preset
.param vdd=0.45 level=0.5 preset=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../blocks/rotor_ota.spice
.temp 0

* supply, input and enable
* EN stays high from the start so it can't overwrite the presets, and falls at 200 us
vdd vdd 0 {vdd}
venable en 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)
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
* the measures use VDD/2 = 0.225 V of the ss supply
tran 10n 300u
meas tran first_edge when v(xota.pd)=0.225 rise=1
meas tran tenth_edge when v(xota.pd)=0.225 rise=10
meas tran vb_running find v(xota.vb) at=199u
meas tran supply_running avg i(vdd) from=150u to=200u
meas tran supply_off avg i(vdd) from=280u to=300u
meas tran vb_off find v(xota.vb) at=300u
meas tran mul_off find v(xota.mulp) at=300u
echo design deck finished
quit
.endc
.end
