* equaliser: joins MULP and MULN while EQ is high
.subckt equaliser VDD VSS EQ MULP MULN

* local EQ complement, minimum size
XMPI EQB EQ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI EQB EQ VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transmission gate, 1 um so it settles inside the shorter EQ window at ss
* the pfet does most of the work, MUL sits above mid-supply when EQ is high
XMNG MULP EQ MULN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG MULP EQB MULN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends equaliser
