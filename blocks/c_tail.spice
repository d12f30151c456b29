* c_tail: shared current limits of the two C-elements
.subckt c_tail VDD VSS EN PD PDB TU TD FN FP

* pull-up limit of the direct pfets, 6 minimum pfets in series at full drive
* a stack of short pfets keeps the corner spread of L 0.35 (ss to ff about 40, like the gates)
* while carrying about 8 nA at ss; one long pfet would spread over 300 times
XMPU1 u1 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 u2 PD u1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 u3 PD u2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 u4 PD u3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 u5 PD u4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU6 TU PD u5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down limit of the folded pfets, the same stack on PDB
XMPF1 f1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF2 f2 PDB f1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF3 f3 PDB f2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF4 f4 PDB f3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF5 f5 PDB f4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF6 FP PDB f5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down limit of the direct nfets, full-drive nfet L 2 (about 11 nA at ss, spread like the stacks)
XMND TD PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up limit of the folded nfets, the same device on PDB, and off with EN low
XMNF FN PDB fe VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE fe EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle folded tails are parked at the far rail, so the idle folded devices hold their mirrors off
XMPFN FN PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNFP FP PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends c_tail
