* state_decoder: UPB low on MULBP high with MULBN low, DN high on the reverse
.subckt state_decoder VDD VSS EN MULBP MULBN UPB DN

* input complements, minimum pfet against a W 1 nfet (329 against 1390 nA full drive at tt)
* MULBPN drives nothing; its inverter gives MULBP the same load as MULBN
XMP1 MULBPN MULBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 MULBPN MULBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 MULBNN MULBN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 MULBNN MULBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UPB = nand(MULBP, MULBNN, EN)
* the three-high nfet stack drives the output pfet's gates, 3 um wide
XMP4 UPB MULBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 UPB MULBNN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 UPB MULBP u1 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN5 u1 MULBNN u2 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN6 u2 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DN = nor(MULBNN, MULBP, ENB)
* the pfet stack of three is 2 um wide, so DN charges the W 10 output nfet's gate within a short pulse
XMP7 DN MULBNN d1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 d1 MULBP d2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP9 d2 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN7 DN MULBNN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 DN MULBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends state_decoder
