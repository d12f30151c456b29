* equaliser: joins MULP and MULN while EQ is high
.subckt equaliser VDD VSS EQ MULP MULN

* local EQ complement, minimum size
XMPI EQB EQ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI EQB EQ VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transmission gate, minimum size to keep charge injection on MUL small
* the pfet does the work (MUL sits near 0.24 V, where the nfet has under 0.3 V of drive)
XMNG MULP EQ MULN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG MULP EQB MULN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends equaliser
