* trip_inverter: squares MUL into MULB, trip point about 0.26 V at ss and 0.31 V at tt
.subckt trip_inverter VDD VSS A Y

* first stage on short devices only, so its delay follows the full-drive currents of the loop
* minimum pfet against an nfet W 4 L 0.5 puts the trip point near 0.26 V at ss, 0.32 V at tt
XMP1 n1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 n1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, smallest load on n1, pfet 127 nA against nfet 51 nA full drive at ss
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage drives the decoder and the MCswap driver
XMP3 Y n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 Y n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trip_inverter
