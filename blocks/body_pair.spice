* body_pair: body-driven input pairs of both phases, steering full-drive tails onto MULP and MULN
.subckt body_pair VDD VSS EN PD INP INN MULP MULN

* local complement, minimum size
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up tail, on while PD is low and EN high
* a stack of minimum pfets keeps the spread of L 0.35 over corners at a sixth of its current
XMTP1 tp1 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2 tp2 PD tp1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP3 tp3 PD tp2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP4 tp4 PD tp3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP5 tp5 PD tp4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTPE SP ENB tp5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair gate driver, a buffered copy of PD
* Each pair is turned off by its gate in the other phase. With its tail off and its gates at a rail the
* idle pair would join MULP and MULN through its floating source and return up to 68% of the active
* pair's differential charge. The pfet pair's 16 um2 of gate needs the W 8 nfet to fall within about
* 0.4 us at ss.
XMPG1 PDX PD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG1 PDX PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2 PG PDX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNG2 PG PDX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pull-up pair, gates low in the pull-up phase, each input on its own n-well
XMPP dpp PG SP INP sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN dpn PG SP INN sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up switches to MUL, open with EN low so that the pair's drains can be parked at VSS
* Two in series with their n-well tied to MUL, which EN low parks at VDD. A single W 16 switch with its well
* on the pair's side forward-biased against MUL, and one with its well on MUL still leaked 0.6 uA at ff
* with VDD across it.
XMCP MULP ENB cp MULP sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCP2 cp ENB dpp MULP sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCN MULN ENB cn MULN sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCN2 cn ENB dpn MULN sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pull-down pair, gates high in the pull-down phase, each input on its own p-well in the deep n-well
XMNP MULP PG SN INP sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN MULN PG SN INN sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down tail, on while PD and EN are high
XMTNE SN EN tn VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMTN tn PD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ramp capacitors, about 72 fF each, set the MUL slope against the trip chain's delay
XCMP MULP VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCMN MULN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* parks with EN low
* pfet pair nodes go to VSS, MUL and the nfet pair to VDD, so no junction of a pair is forward biased
XMKS SP ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP dpp ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN dpn ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKT SN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKA MULP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKB MULN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well junctions, not in the device models
* The kit's own diode cards carry rs = 900e-12 ohm scaled by area, which breaks ngspice's solution here
* (a reverse-biased 36 um2 junction fed through 100 kohm sits 126 mV past its source), so we copy the junction
* parameters without rs. n-well to substrate after parasitic__diode_ps2nw, p-well to deep n-well after
* parasitic__diode_pw2dn. Areas in um2 and perimeters in um, each well drawn round its device.
* The deep n-well sits at VDD, and its own junction to the substrate is left out.
XDWP VSS INP nwell_junction area=13 perim=15
XDWN VSS INN nwell_junction area=13 perim=15
XDSP VSS MULP nwell_junction area=21 perim=35
XDSN VSS MULN nwell_junction area=21 perim=35
XDPP INP VDD pwell_junction area=8 perim=12
XDPN INN VDD pwell_junction area=8 perim=12

.ends body_pair

.subckt nwell_junction a c area=1 perim=1
D1 a c body_nwell_sub area={area} pj={perim}
.model body_nwell_sub d level=3 tlevc=1 area=1e12
+ cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348 cjsw={5.822e-10*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 ik={2.08e-9/1e-12} bv=16.848 ibv=0.00106 eg=1.17 xti=5.2 tref=30
.ends nwell_junction

.subckt pwell_junction a c area=1 perim=1
D1 a c body_pwell_dnw area={area} pj={perim}
.model body_pwell_dnw d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik={2.08e-9/1e-12} bv=16.38 ibv=0.00106 eg=1.17 xti=3.0 tref=30
.ends pwell_junction
