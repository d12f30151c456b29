* c_tail: shared current limits of the two C-elements
.subckt c_tail VDD VSS EN ENB PD PDB TU TD FN FP

* enable complement for the pull-up tails, which PD alone leaves on with EN low
XMPEN ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up limit of the 10% pair, EN switch and 11 minimum pfets in series at full drive
* a stack of short pfets keeps the corner spread of L 0.35 (ss to ff about 40, like the gates)
* at a few nA at ss; one long pfet would spread over 300 times
XMPU1 mpu1 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 mpu2 PD mpu1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 mpu3 PD mpu2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 mpu4 PD mpu3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 mpu5 PD mpu4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU6 mpu6 PD mpu5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU7 mpu7 PD mpu6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU8 mpu8 PD mpu7 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU9 mpu9 PD mpu8 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU10 mpu10 PD mpu9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU11 mpu11 PD mpu10 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU12 TU PD mpu11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down limit of the folded 10% pair, 12 minimum pfets on PDB (PDB is high with EN low)
XMPF1 mpf1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF2 mpf2 PDB mpf1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF3 mpf3 PDB mpf2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF4 mpf4 PDB mpf3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF5 mpf5 PDB mpf4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF6 mpf6 PDB mpf5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF7 mpf7 PDB mpf6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF8 mpf8 PDB mpf7 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF9 mpf9 PDB mpf8 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF10 mpf10 PDB mpf9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF11 mpf11 PDB mpf10 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF12 FP PDB mpf11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down limit of the direct nfets, full-drive nfet L 2 (about 11 nA at ss, spread like the stacks)
XMND TD PD tde VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDE tde EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up limit of the folded nfets, the same device on PDB, and off with EN low
XMNF FN PDB fe VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE fe EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the idle FN tail is parked at VDD, so the idle folded nfets hold the pfet mirror off
XMPFN FN PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends c_tail

