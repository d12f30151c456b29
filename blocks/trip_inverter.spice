* trip_inverter: squares MUL into MULB, trip point about 0.24 V at tt
.subckt trip_inverter VDD VSS A Y

* first stage sets the trip point low, where the 90% pull-up still has drive
* weak pfet L 1 (6.4 nA/um at VDD/2) against a wide nfet L 0.15
XMP1 n1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 n1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, smallest load on n1, balanced at full drive (pfet L 1 153 nA, nfet L 0.5 138 nA at tt)
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage drives the decoder and the MCswap driver, nfet 0.66 uA against pfet 0.55 uA at tt
XMP3 Y n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 Y n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trip_inverter
