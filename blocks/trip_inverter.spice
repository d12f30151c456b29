* trip_inverter: squares MUL into MULB
.subckt trip_inverter VDD VSS A Y

* sense stage, short devices only; at ss it alone carries about 1 nA near the trip point,
* which sets most of the chain delay there
* two pfets in series pull the trip point down toward mid-supply
XMP1 n0 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 n1 A n0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 n1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tapered chain, about three times per stage, so MULB edges stay near two gate delays
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 n4 n3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 n4 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 Y n4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN5 Y n4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends trip_inverter
