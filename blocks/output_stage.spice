* output_stage: tri-state push-pull onto the hold node
.subckt output_stage VDD VSS UPB DN OUT

* short devices, so I_ON follows the other full-drive currents of the loop over corners
* two pfets W 10 L 0.35 in series give 0.24 uA at ss with OUT at 90% (45 mV across the stack),
* where two W 2 gave 80 nA; the stack keeps the ff off-leakage at 1/430 of I_ON (0.1 uA at OUT 10%)
XMPO1 OUT UPB po VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPO2 po UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet L 0.5, W 8 gives 0.24 uA at ss with OUT at 10%, and no more, since it sets the largest packet at ff
XMNO OUT DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends output_stage
