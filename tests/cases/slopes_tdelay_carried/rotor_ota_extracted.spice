* rotor_ota, a short extracted netlist
.subckt rotor_ota VDD VSS EN INP INN OUT
X0 mulp INP xcep_down VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
Cw0 mulp VSS 4e-15
Cw1 mulp muln 1.5e-15
Cw2 pd VSS 1.2e-14
Cw3 muln pd 5e-16
.ends
.subckt other A B
Cw0 A B 1e-12
.ends
