* c_element: one side of the split input stage, input voltage to MUL slope
.subckt c_element VDD VSS IN INX PD PDB ENB TU TD FN FP MUL

* pull-up, PD low
* own switch to the shared TU tail, so the idle pair cannot join MULP and MULN through TU
XMSU UP PD TU VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10% pair half, W 0.42 L 1 needs about 0.35 V of VSG for the tail at ss and tt, which keeps its
* source 70 mV above MUL at 10% there; at ff it still runs in triode
XMPI MUL IN UP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mid-supply helper on its own limiter (1 + 11 minimum pfets), so MULP and MULN share no source;
* W 4 reaches its limit at ss and mid-supply, above that the limiter sets it and it gives no gain
XMHU MUL IN hu VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLU1 mlu1 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU2 mlu2 PD mlu1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU3 mlu3 PD mlu2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU4 mlu4 PD mlu3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU5 mlu5 PD mlu4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU6 mlu6 PD mlu5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU7 mlu7 PD mlu6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU8 mlu8 PD mlu7 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU9 mlu9 PD mlu8 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU10 mlu10 PD mlu9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU11 mlu11 PD mlu10 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLU12 hu PD mlu11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 90% pair half, folded into a pfet mirror; narrow for a large VGS, so FN stays low
XMNF DU INX FN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1:1 pfet mirror of two short pfets in series each, so the idle mirror leaks little at ff
XMPD1 du1 DU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 DU DU du1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM1 mu1 DU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM2 MUL DU mu1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD falling kicks the mirror gate down near its operating point
XCKU DU PD sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* pull-down, PD high
* own switch to the shared TD tail
XMSD DOWN PD TD VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 90% pair half, W 1 so its source stays 70 mV below MUL at ss and tt
XMNI MUL IN DOWN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10% pair half, folded into the nfet mirror; L 0.5 holds DD 70 mV below FP at ss and tt (L 1 starves ss)
XMPF DD INX FP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mid-supply helper into the same mirror, on its own limiter (14 minimum pfets)
XMHD DD INX hd VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLD1 mld1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD2 mld2 PDB mld1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD3 mld3 PDB mld2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD4 mld4 PDB mld3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD5 mld5 PDB mld4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD6 mld6 PDB mld5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD7 mld7 PDB mld6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD8 mld8 PDB mld7 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD9 mld9 PDB mld8 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD10 mld10 PDB mld9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD11 mld11 PDB mld10 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD12 mld12 PDB mld11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD13 mld13 PDB mld12 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD14 hd PDB mld13 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide diode keeps DD below FP by 70 mV at ss and tt, 0.6:1 into MUL
XMND DD DD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNM MUL DD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PD rising kicks the mirror gate up near its operating point, so the mirror settles at once
XCKD DD PD sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* ramp capacitor (about 100 fF), keeps the run-on swing of MUL during the chain and t_D near 0.2 V
XCM MUL VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

.ends c_element
