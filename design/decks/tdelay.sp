* mcswap_driver delay t_D and EQ pulse, and the output stage's devices fully on
.param vdd=0.5 half=2u cmulb=1.5f cpd=3f cpdb=2f ceq=1f

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* both MULB from real trip inverters on one input
vmul mul 0 pulse(0 {vdd} {half/2} {half/100} {half/100} {half*0.99} {2*half})
xtip vdd 0 mul mulbp trip_inverter
xtin vdd 0 mul mulbn trip_inverter
xdecoder vdd 0 vdd mulbp mulbn upb dn state_decoder
cmulbp mulbp 0 {cmulb}
cmulbn mulbn 0 {cmulb}

* driver under test, EN high
xswap vdd 0 vdd mulbp mulbn pd pdb equalise mcswap_driver
cpd pd 0 {cpd}
cpdb pdb 0 {cpdb}
ceq equalise 0 {ceq}

* real loads on PD, PDB and EQ, with MUL held at mid-supply
xcep vdd 0 mid mid pd tu td fn fp mid c_element
xcen vdd 0 mid mid pd tu td fn fp mid c_element
xtail vdd 0 vdd pd pdb tu td fn fp c_tail
xeq vdd 0 equalise mid mid equaliser

* output devices fully on, OUT held at a fraction of VDD
* pull-up with UPB and DN low, pull-down with both high
vfraction fraction 0 0.5
ehold held 0 fraction 0 {vdd}
vsourcing held outp 0
vsinking held outn 0
xoutp vdd 0 0 0 outp output_stage
xoutn vdd 0 vdd vdd outn output_stage

.save v(mulbp) v(mulbn) v(pd) v(equalise) i(vsourcing) i(vsinking)
.save @m.xoutp.xmpos.msky130_fd_pr__pfet_01v8_lvt[id] @m.xoutp.xmpob.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xoutn.xmnos.msky130_fd_pr__nfet_01v8_lvt[id] @m.xoutn.xmnob.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfraction 0.1 0.95 0.4
let small_p = @m.xoutp.xmpos.msky130_fd_pr__pfet_01v8_lvt[id]
let large_p = @m.xoutp.xmpob.msky130_fd_pr__pfet_01v8_lvt[id]
let small_n = @m.xoutn.xmnos.msky130_fd_pr__nfet_01v8_lvt[id]
let large_n = @m.xoutn.xmnob.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata ion.txt small_p large_p small_n large_n i(vsourcing) i(vsinking)
tran $tmax $tstop 0 $tmax
wrdata tdelay.txt v(mulbp) v(mulbn) v(pd) v(equalise)
echo design deck finished
quit
.endc
