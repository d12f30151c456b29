* rotor_ota: digital OTA core
.include body_pair.spice
.include trip_inverter.spice
.include equaliser.spice
.include mcswap_driver.spice
.include state_decoder.spice
.include output_stage.spice

.subckt rotor_ota VDD VSS EN INP INN OUT
Xin VDD VSS EN PD INP INN MULP MULN body_pair
Xtip VDD VSS MULP MULBP trip_inverter
Xtin VDD VSS MULN MULBN trip_inverter
Xeq VDD VSS EQ MULP MULN equaliser
Xswap VDD VSS EN MULBP MULBN PD EQ mcswap_driver
Xdec VDD VSS EN MULBP MULBN UPB DN state_decoder
Xout VDD VSS UPB DN OUT output_stage

* wire estimates
Cwmulp MULP VSS 1f
Cwmuln MULN VSS 1f
Cwmulbp MULBP VSS 1.5f
Cwmulbn MULBN VSS 1.5f
Cwpd PD VSS 2f
Cweq EQ VSS 1f
Cwupb UPB VSS 0.5f
Cwdn DN VSS 0.5f
Cwout OUT VSS 1f
.ends rotor_ota
