* mcswap_driver: PD follows the MULB pair t_D after both agree
.subckt mcswap_driver VDD VSS EN MULBP MULBN PD EQ

* enable complement, minimum size
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverting C-element on the MULB pair
* nfet stack 1 um wide so the falling edge of X is as quick as the pfet stack's rising one
XMP1 x1 MULBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 x2 MULBN x1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 X ENB x2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X MULBP x3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 x3 MULBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 X ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, L 4 feedback (59 nA nfet, 23 nA pfet full drive at tt) that both stacks overdrive
XMP4 XN X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 XN X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 X XN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 X XN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t_D element: inverter starved by full-drive devices (gates at the rails) into a MIM load, so t_D follows
* the output stage's I_ON over corners; a stack of three short pfets and an nfet L 0.5 replace the pfet L 1 and
* nfet L 2, which spread 50 times from ss to tt and gave a t_D of 2.9 us at ss
XMP6A da VSS dp VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6B db VSS da VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 d1 VSS db VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 dp X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 d1 VDD dn VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 dn X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCD d1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* PD and its complement, PD drives the four switches of the two C-elements
XMP8 PD d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8 PD d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9 PDB PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EQB = not(X.PDB + XN.PD), low between X switching and PD following
XMP10 e1 X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 e1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP12 EQB XN e1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP13 EQB PD e1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 EQB X e2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN11 e2 PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN12 EQB XN e3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 e3 PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EQ = nor(EQB, ENB), minimum size
XMP14 e4 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP15 EQ EQB e4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14 EQ EQB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN15 EQ ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mcswap_driver
