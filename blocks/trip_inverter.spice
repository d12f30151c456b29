* trip_inverter: squares MUL into MULB, trip point 0.21 V at ss, 0.27 V at tt, 0.30 V at ff
.subckt trip_inverter VDD VSS A Y

* first stage sets the trip point low, inside the window between the two body pairs' sources
* a stack of four minimum pfets against a wide nfet; short pfets keep the falling-MUL edge quick at ss,
* where one pfet L 1 let MUL reach VSS before the chain answered, and the nfet is L 0.5 because it carries
* four times the current of L 0.15 at low gate drive at ss, which answers a rising MUL about 35 mV sooner
XMP1A p1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1B p2 A p1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1C p3 A p2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1D n1 A p3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 n1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second and third stages on short devices, so their delay follows full drive over corners
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage drives the decoder and the MCswap driver
XMP3 Y n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 Y n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trip_inverter
