* output_stage: tri-state push-pull onto the hold node
.subckt output_stage VDD VSS UPB DN OUT

* I_ON 0.9 uA at tt with OUT at mid-supply (pfet L 1), L 1 keeps the ff off-leakage near 10 nA
XMPO OUT UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matched to the pfet at mid-supply (0.9 uA at tt), a 1.5 uA nfet overshot falling steps by 27% at 15 pF
XMNO OUT DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends output_stage
