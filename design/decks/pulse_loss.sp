* state_decoder and output_stage on MULB pairs dt apart, charge into a held OUT
.param vdd=0.5 slot=1u edge=1n cmulb=1.5f cpd=2f ceq=1f cupb=0.5f cdn=0.5f
.param dt0=0 dt1=0 dt2=0 dt3=0 dt4=0 dt5=0 dt6=0 dt7=0 dt8=0 dt9=0 dt10=0 dt11=0 dt12=0 dt13=0 dt14=0 dt15=0

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* trip inverter inputs, the leading one falls an eighth into every slot and the lagging one dt later
* both rise five eighths into the slot, so the MULB pair rises dt apart and falls together
* the lagging rise starts half an edge late, because coincident breakpoints of two sources stall the time step
vlead lead 0 pulse({vdd} 0 {slot/8} {edge} {edge} {slot/2-edge} {slot})
vlag lag 0 pwl(0 {vdd}
+ {0*slot+slot/8+dt0} {vdd} {0*slot+slot/8+dt0+edge} 0 {0*slot+5*slot/8+edge/2} 0 {0*slot+5*slot/8+3*edge/2} {vdd}
+ {1*slot+slot/8+dt1} {vdd} {1*slot+slot/8+dt1+edge} 0 {1*slot+5*slot/8+edge/2} 0 {1*slot+5*slot/8+3*edge/2} {vdd}
+ {2*slot+slot/8+dt2} {vdd} {2*slot+slot/8+dt2+edge} 0 {2*slot+5*slot/8+edge/2} 0 {2*slot+5*slot/8+3*edge/2} {vdd}
+ {3*slot+slot/8+dt3} {vdd} {3*slot+slot/8+dt3+edge} 0 {3*slot+5*slot/8+edge/2} 0 {3*slot+5*slot/8+3*edge/2} {vdd}
+ {4*slot+slot/8+dt4} {vdd} {4*slot+slot/8+dt4+edge} 0 {4*slot+5*slot/8+edge/2} 0 {4*slot+5*slot/8+3*edge/2} {vdd}
+ {5*slot+slot/8+dt5} {vdd} {5*slot+slot/8+dt5+edge} 0 {5*slot+5*slot/8+edge/2} 0 {5*slot+5*slot/8+3*edge/2} {vdd}
+ {6*slot+slot/8+dt6} {vdd} {6*slot+slot/8+dt6+edge} 0 {6*slot+5*slot/8+edge/2} 0 {6*slot+5*slot/8+3*edge/2} {vdd}
+ {7*slot+slot/8+dt7} {vdd} {7*slot+slot/8+dt7+edge} 0 {7*slot+5*slot/8+edge/2} 0 {7*slot+5*slot/8+3*edge/2} {vdd}
+ {8*slot+slot/8+dt8} {vdd} {8*slot+slot/8+dt8+edge} 0 {8*slot+5*slot/8+edge/2} 0 {8*slot+5*slot/8+3*edge/2} {vdd}
+ {9*slot+slot/8+dt9} {vdd} {9*slot+slot/8+dt9+edge} 0 {9*slot+5*slot/8+edge/2} 0 {9*slot+5*slot/8+3*edge/2} {vdd}
+ {10*slot+slot/8+dt10} {vdd} {10*slot+slot/8+dt10+edge} 0 {10*slot+5*slot/8+edge/2} 0 {10*slot+5*slot/8+3*edge/2} {vdd}
+ {11*slot+slot/8+dt11} {vdd} {11*slot+slot/8+dt11+edge} 0 {11*slot+5*slot/8+edge/2} 0 {11*slot+5*slot/8+3*edge/2} {vdd}
+ {12*slot+slot/8+dt12} {vdd} {12*slot+slot/8+dt12+edge} 0 {12*slot+5*slot/8+edge/2} 0 {12*slot+5*slot/8+3*edge/2} {vdd}
+ {13*slot+slot/8+dt13} {vdd} {13*slot+slot/8+dt13+edge} 0 {13*slot+5*slot/8+edge/2} 0 {13*slot+5*slot/8+3*edge/2} {vdd}
+ {14*slot+slot/8+dt14} {vdd} {14*slot+slot/8+dt14+edge} 0 {14*slot+5*slot/8+edge/2} 0 {14*slot+5*slot/8+3*edge/2} {vdd}
+ {15*slot+slot/8+dt15} {vdd} {15*slot+slot/8+dt15+edge} 0 {15*slot+5*slot/8+edge/2} 0 {15*slot+5*slot/8+3*edge/2} {vdd}
+ )

* raise path, MULBP leads
xtipr vdd 0 lead mulbpr trip_inverter
xtinr vdd 0 lag mulbnr trip_inverter
xdecr vdd 0 vdd mulbpr mulbnr upbr dnr state_decoder
xswapr vdd 0 vdd mulbpr mulbnr pdr eqr mcswap_driver
xoutr vdd 0 upbr dnr outr output_stage
vraise outr 0 {vdd/2}
cmulbpr mulbpr 0 {cmulb}
cmulbnr mulbnr 0 {cmulb}
cpdr pdr 0 {cpd}
ceqr eqr 0 {ceq}
cupbr upbr 0 {cupb}
cdnr dnr 0 {cdn}

* lower path, MULBN leads
xtipl vdd 0 lag mulbpl trip_inverter
xtinl vdd 0 lead mulbnl trip_inverter
xdecl vdd 0 vdd mulbpl mulbnl upbl dnl state_decoder
xswapl vdd 0 vdd mulbpl mulbnl pdl eql mcswap_driver
xoutl vdd 0 upbl dnl outl output_stage
vlower outl 0 {vdd/2}
cmulbpl mulbpl 0 {cmulb}
cmulbnl mulbnl 0 {cmulb}
cpdl pdl 0 {cpd}
ceql eql 0 {ceq}
cupbl upbl 0 {cupb}
cdnl dnl 0 {cdn}

* full drive, UPB low and DN high into mid-supply
vpull pullup 0 {vdd}
vpush pulldown 0 0
xfull pullup pulldown 0 vdd mid output_stage

.save v(mulbpr) v(mulbnr) v(mulbpl) v(mulbnl) i(vraise) i(vlower) i(vpull) i(vpush)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata pulse_loss.txt v(mulbpr) v(mulbnr) v(mulbpl) v(mulbnl) i(vraise) i(vlower) i(vpull) i(vpush)
echo design deck finished
quit
.endc
