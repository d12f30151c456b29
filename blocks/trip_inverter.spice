* trip_inverter: MUL to MULB through one precharged detector per direction and a set-reset latch
.subckt trip_inverter VDD VSS EN PD A Y

* local PD complement, minimum size
XMPB PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB PDB PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rising MUL: XU precharged high while PD is high, discharged in the pull-up by the sense nfet alone
* The precharge pfet is L 1 so that its off-leakage at ff stays below the sense current.
XMUP XU PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUE XU PDB ue VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense nfet with its p-well (in the deep n-well) tied to MUL, which gives it about ten times the current
* of a grounded body at 0.2 V and moves the rising trip from about 0.28 to 0.24 V at ss
* The shared node ue discharges during the pull-down, so XU starts each pull-up near 0.26 V at ss, not VDD.
XMUS ue A us A sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN switch, so the sense nfet's source floats with EN low while MUL is parked at VDD
XMUN us EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* falling MUL: XD reset low while PD is low, charged in the pull-down by one short pfet on MUL
* a single pfet L 0.35 puts the falling trip near 0.21 V at ss, 35 mV under the rising one
XMDR XD PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE de1 PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA XD A de1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SB = not XD, precharged high while PD is low, so XD's nfet has no pfet to fight
XMP1 SB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 SB XD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch: XU low clears Y, SB low sets it, and Y holds across the PD edges
* XMP3 and XMP5 only hold a level, so they are L 1 to keep the ff leakage into a low Y or Z at the old chain's
XMP2 Z XU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 Z Y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Z XU z1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 z1 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y drives the decoder and the MCswap driver, sized as the old output inverter
XMP4 Y SB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP5 Y Z VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 Y SB y1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 y1 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trip_inverter
