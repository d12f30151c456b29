* input_stage: both C-elements' ramps, one pfet pair a phase on tails from VB
.subckt input_stage VDD VSS EN PD VB GU GD INP INN MULP MULN

* pull-up tail, on while PD is low (GU at VB - VDD)
* sixteen minimum pfets in series keep the short device's corner spread, about 2 / 45 / 210 nA (ss / tt / ff)
XMTU1 tu1 GU VB VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU2 tu2 GU tu1 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU3 tu3 GU tu2 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU4 tu4 GU tu3 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU5 tu5 GU tu4 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU6 tu6 GU tu5 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU7 tu7 GU tu6 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU8 tu8 GU tu7 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU9 tu9 GU tu8 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU10 tu10 GU tu9 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU11 tu11 GU tu10 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU12 tu12 GU tu11 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU13 tu13 GU tu12 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU14 tu14 GU tu13 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU15 tu15 GU tu14 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTU16 TU GU tu15 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up pair, the side whose input is higher draws less and crosses later
* W 8 L 2 (two fingers) needs about 0.33 V of VSG at ss, low enough for the tail to stay saturated at 90%
* of supply with VB near 2 VDD - 0.1 V, and the body at VB adds about 0.1 V at 10%, which keeps the
* source 70 mV above MUL and above the diode there
XMUP MULP INP TU VB sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMUN MULN INN TU VB sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* pull-down tail, on while PD is high (GD at VB - VDD)
XMTD1 td1 GD VB VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD2 td2 GD td1 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD3 td3 GD td2 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD4 td4 GD td3 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD5 td5 GD td4 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD6 td6 GD td5 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD7 td7 GD td6 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD8 td8 GD td7 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD9 td9 GD td8 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD10 td10 GD td9 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD11 td11 GD td10 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD12 td12 GD td11 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD13 td13 GD td12 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD14 td14 GD td13 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD15 td15 GD td14 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD16 TD GD td15 VB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down pair, folded, so the lower input's device feeds its own side's mirror
XMDP DN INP TD VB sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMDN DP INN TD VB sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* nfet mirrors switched at their sources, so the diode node holds between pull-downs
* diode W 32 keeps VGS low for the pair's headroom at 10% of supply, drawn as four fingers
XMNDP DP DP SP VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 ad=4.64 as=6.96 pd=17.2 ps=25.7
XMNMP MULP DP SP VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 ad=4.64 as=6.96 pd=17.2 ps=25.7
XMNSP SP PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDN DN DN SN VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 ad=4.64 as=6.96 pd=17.2 ps=25.7
XMNMN MULN DN SN VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 ad=4.64 as=6.96 pd=17.2 ps=25.7
XMNSN SN PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start currents from VDD while the pump has not lifted VB yet
* The second pfet of each path shares its phase's tail gate, which sits at VB - VDD, so it has
* 2 VDD - VB of drive: full drive while VB is low, near zero once the pump runs (W 1 L 1 keeps the
* remainder under 1 nA at ff). The first pfet keeps the path to its own phase.
XMSUP su PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSUPB MULP GU su VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSUN sv PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSUNB MULN GU sv VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDP sd PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDPB DP GD sd VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSDN se PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDNB DN GD se VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MUL parked at VDD while EN is low, L 2 keeps the off leakage under 0.2 nA at ff
XMKP MULP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN MULN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends input_stage
