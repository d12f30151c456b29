* charge_pump: doubler clocked by PD makes VB near 2 VDD, and the tail gates GU and GD swing from VB - VDD to VB
.subckt charge_pump VDD VSS EN PD VB GU GD

* clocks, all four plates stop with EN low
* NU = nand(PD, EN), ND = nand(PDB, EN), CKU and CKD their complements
XMP1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 NU PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 NU EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 NU PD n1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 n1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 ND PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 ND EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 ND PDB n2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 n2 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 CKU NU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 CKU NU VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 CKD ND VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7 CKD ND VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* doubler, 1 pF flying capacitors keep the droop near 30 mV at the tails' 30 fC a period and the
* restore nfets' gates under a tenth of the kick
XCU BU CKU sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD BD CKD sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* cross-coupled nfets restore the low plate to VDD
* Their gate sits at VB, below 2 VDD, so at ss each restore ends in weak inversion with body effect.
* W 16 (four fingers) brings the low plate to within 20 mV of VDD in a phase; W 2 left it 0.1 V short.
XMNU BU BD VDD VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=2.32 as=3.48 pd=9.16 ps=13.74
XMND BD BU VDD VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=2.32 as=3.48 pd=9.16 ps=13.74

* output switches pass the high plate to VB, well at VB
XMPU VB BD BU VB sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VB BU BD VB sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reservoir, referred to VDD so VB follows a supply step
XCB VB VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* Tail gates hang a full VDD below VB in their own phase, so the tails get VSG = VDD whatever VB is,
* and run at once even before the doubler has lifted VB. 200 fF against about 25 fF of tail gates.
XCGU GU ND sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCGD GD NU sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMPGU VB GD GU VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGD VB GU GD VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends charge_pump
