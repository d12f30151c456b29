* mcswap_driver: PD follows the MULB pair t_D after both agree
.subckt mcswap_driver VDD VSS EN MULBP MULBN PD PDB EQ

* enable complement
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverting C-element on the MULB pair, X high once both MULB are low
* EN low holds X low, which resets PD t_D later
XMP1 x1 MULBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 x2 MULBN x1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 X ENB x2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 X MULBP x3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 x3 MULBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 X ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper, L 4 feedback that both stacks overdrive
XMP4 XN X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 XN X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 X XN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 X XN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t_D elements, one for each edge of X
* each falls through a full-drive nfet L 0.5 into the latch gates, so t_D spreads over corners
* like MNO and both edges have the same delay; the rise is a short pfet and quick
XMP6 d1 X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 d1 X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 d2 XN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7 d2 XN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD latch, set by d1 low and reset by d2 low
XMP8 q d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 q qb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8 q d1 q1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN9 q1 qb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP10 qb d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 qb q VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 qb d2 q2 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN11 q2 q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PD buffer, PD gates the two tails (16 pfets and one nfet L 5)
XMP12 PDB q VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN12 PDB q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP13 PD PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN13 PD PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* EQB = not(X.PDB + XN.PD), low between X switching and PD following
XMP14 e1 X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP15 e1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP16 EQB XN e1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP17 EQB PD e1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14 EQB X e2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN15 e2 PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN16 EQB XN e3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN17 e3 PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EQ = nor(EQB, ENB)
XMP18 e4 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP19 EQ EQB e4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN18 EQ EQB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN19 EQ ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mcswap_driver
