* output_stage: tri-state push-pull onto the hold node
.subckt output_stage VDD VSS UPB DN OUT

* short devices, so I_ON follows the other full-drive currents of the loop over corners
* two pfets W 2 L 0.35 in series give about 0.3 uA at ss; the stack cuts the ff off-leakage of one
* pfet L 0.35 (about 100 nA/um, which the open-loop run saw as a standing output current)
XMPO1 OUT UPB po VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 po UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet L 0.5 matched to the pfet at ss (25.6 nA/um at full drive)
XMNO OUT DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends output_stage
