* rotor_ota: digital OTA core
.include c_element.spice
.include c_tail.spice
.include trip_inverter.spice
.include equaliser.spice
.include mcswap_driver.spice
.include state_decoder.spice
.include output_stage.spice

.subckt rotor_ota VDD VSS EN INP INN OUT
Xcep VDD VSS INP INN PD PDB ENB TU TD FN FP MULP c_element
Xcen VDD VSS INN INP PD PDB ENB TU TD FN FP MULN c_element
Xtail VDD VSS EN ENB PD PDB TU TD FN FP c_tail
Xtip VDD VSS MULP MULBP trip_inverter
Xtin VDD VSS MULN MULBN trip_inverter
Xeq VDD VSS EQ MULP MULN equaliser
Xswap VDD VSS EN MULBP MULBN PD PDB EQ mcswap_driver
Xdec VDD VSS EN MULBP MULBN UPB DN state_decoder
Xout VDD VSS UPB DN OUT output_stage

* wire estimates
Cwmulp MULP VSS 2f
Cwmuln MULN VSS 2f
Cwtu TU VSS 1f
Cwtd TD VSS 1f
Cwfn FN VSS 1f
Cwfp FP VSS 1f
Cwpdb PDB VSS 2f
Cwmulbp MULBP VSS 1.5f
Cwmulbn MULBN VSS 1.5f
Cwpd PD VSS 3f
Cweq EQ VSS 1f
Cwupb UPB VSS 0.5f
Cwdn DN VSS 1f
Cwout OUT VSS 1f
.ends rotor_ota
