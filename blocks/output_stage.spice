* output_stage: tri-state push-pull onto the hold node
.subckt output_stage VDD VSS UPB DN OUT

* small devices take every pulse, so the smallest charge packet onto OUT stays near 1 fC at tt
XMPOS OUT UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOS OUT DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* large devices join only pulses longer than their gate delay, which carry the slew and the gbw
* MPOB 0.24 uA at ss, L 0.5 for a fifth of the off-leakage of L 0.35 at ff
XMPOB OUT UPS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MNOB 0.2 uA at ss at full drive (25.6 nA/um for L 0.5)
XMNOB OUT DNS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slow turn-on of the large devices through a falling edge on a weak nfet L 4, which tracks
* the nfet corners like MNOB; the turn-off edges are strong
XMP1 UPN UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 UPN UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 UPS UPN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 UPS UPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 DNN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 DNN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 DNS DNN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 DNS DNN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends output_stage
