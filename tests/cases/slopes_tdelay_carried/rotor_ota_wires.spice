* rotor_ota cut down to its wire loads
.subckt c_element VDD VSS IN INX PD MUL
Cinside MUL VSS 9f
.ends c_element

.subckt rotor_ota VDD VSS EN INP INN OUT
Xcep VDD VSS INP INN PD MULP c_element
Xeq VDD VSS EQ MULP MULN equaliser
Xswap VDD VSS EN MULBP MULBN PD EQ mcswap_driver

* wire estimates
Cwmulp MULP VSS 1f
Cwmulbp MULBP VSS 1.5f
Cwpd PD VSS 2e-15
.ends rotor_ota
