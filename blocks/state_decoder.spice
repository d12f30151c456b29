* state_decoder: UPB low on MULBP high with MULBN low, DN high on the reverse
.subckt state_decoder VDD VSS EN MULBP MULBN UPB DN

* complements, one on each input so both MULB see the same load
* nfet ten times the pfet, because their falling edge starts the pulse in the pull-down phase
XMP1 MULBPN MULBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 MULBPN MULBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 MULBNN MULBN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 MULBNN MULBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both outputs turn on through a pfet stack, the fast edge at this supply
* RAISE = nor(MULBPN, MULBN, ENB), the static ENB device sits at the rail and is wide
XMP4 r1 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP5 r2 MULBN r1 VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP6 RAISE MULBPN r2 VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN4 RAISE MULBPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 RAISE MULBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 RAISE ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UPB, a wide nfet turns the pull-up on
XMP7 UPB RAISE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 UPB RAISE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DN = nor(MULBP, MULBNN, ENB)
XMP8 l1 ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP9 l2 MULBNN l1 VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP10 DN MULBP l2 VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN8 DN MULBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 DN MULBNN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10 DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends state_decoder
