* c_element: Muller C-element, input voltage to MUL slope
.subckt c_element VDD VSS IN INX PD MUL

* pull-up path, on while PD is low
* limiter at the rail, pfet L 3 full drive about 35 nA at tt, keeps the 10% pull-up within 4x of mid-supply
XMPS up PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* direct device, about 7 nA at VDD/2 drive through the limiter at tt (L 0.5, 33 nA/um alone)
XMPI MUL IN up VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complementary follower, carries the pull-up at 90% of supply (about 2 nA with MUL at the trip point)
XMNX up INX MUL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pull-down path, on while PD is high
* direct device, L 0.15 gives the most current at VDD/2 drive (about 0.4 nA/um), 4 nA at mid-supply
XMNI MUL IN down VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* complementary device, carries the pull-down at 10% of supply
XMPX MUL INX down VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* limiter at the rail, nfet L 6 full drive about 45 nA at tt, caps the 90% pull-down
XMNS down PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends c_element
