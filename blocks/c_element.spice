* c_element: one side of the input stage, input voltage to MUL slope
.subckt c_element VDD VSS IN INX PD TU TD FN FP MUL

* pull-up, PD low
* own switch to the shared TU tail, so the idle direct pfet cannot join MULP and MULN
XMSU UP PD TU VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* direct pfet carries 10% and mid-supply
XMPI MUL IN UP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* complementary nfet adds gain at 90% early in the ramp, while MUL is still low from its overshoot
XMNX UP INX MUL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* folded nfet on the shared FN tail carries 90%, mirrored into MUL by a pfet pair
XMNF DU INX FN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pfet mirror of two short pfets in series each, so the diode stays low enough for the folded nfet
* at ss and the idle mirror leaks far less than one short pfet (100 nA/um at ff)
XMPD1 du1 DU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 DU DU du1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM1 mu1 DU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM2 MUL DU mu1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down, PD high
* own switch to the shared TD tail
XMSD DOWN PD TD VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* direct nfet carries 90%
XMNI MUL IN DOWN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* complementary pfet carries the gain at 10%, where the folded pfet runs out of headroom;
* it has its own PD switch and no limit, so it stays saturated and keeps its gain
XMPX XD INX MUL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSX XD PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* folded pfet on the shared FP tail carries 10% and mid-supply, mirrored into MUL by an nfet pair
XMPF DD INX FP VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMND DD DD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNM MUL DD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD rising kicks the mirror gate up near its operating point, so the mirror settles at once;
* at ss its diode alone would slew for microseconds
XCKD DD PD sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.ends c_element
