* state_decoder and output_stage on MULB pairs dt apart, charge into a held OUT
.param vdd=0.5 slot=1u edge=1n cmulb=1.5f cpd=3f cpdb=2f ceq=1f cupb=0.5f cdn=1f
.param dt0=0 dt1=0 dt2=0 dt3=0 dt4=0 dt5=0 dt6=0 dt7=0 dt8=0 dt9=0 dt10=0 dt11=0 dt12=0 dt13=0 dt14=0 dt15=0

vdd vdd 0 {vdd}

* trip inverter inputs, one slot for each dt
* the leading input falls an eighth into the slot and rises five eighths in, the lagging one dt after each,
* so the MULB pair rises dt apart (a pull-down phase) and then falls dt apart (a pull-up phase)
vlead lead 0 pulse({vdd} 0 {slot/8} {edge} {edge} {slot/2-edge} {slot})
vlag lag 0 pwl(0 {vdd}
+ {0*slot+slot/8+dt0} {vdd} {0*slot+slot/8+dt0+edge} 0 {0*slot+5*slot/8+dt0} 0 {0*slot+5*slot/8+dt0+edge} {vdd}
+ {1*slot+slot/8+dt1} {vdd} {1*slot+slot/8+dt1+edge} 0 {1*slot+5*slot/8+dt1} 0 {1*slot+5*slot/8+dt1+edge} {vdd}
+ {2*slot+slot/8+dt2} {vdd} {2*slot+slot/8+dt2+edge} 0 {2*slot+5*slot/8+dt2} 0 {2*slot+5*slot/8+dt2+edge} {vdd}
+ {3*slot+slot/8+dt3} {vdd} {3*slot+slot/8+dt3+edge} 0 {3*slot+5*slot/8+dt3} 0 {3*slot+5*slot/8+dt3+edge} {vdd}
+ {4*slot+slot/8+dt4} {vdd} {4*slot+slot/8+dt4+edge} 0 {4*slot+5*slot/8+dt4} 0 {4*slot+5*slot/8+dt4+edge} {vdd}
+ {5*slot+slot/8+dt5} {vdd} {5*slot+slot/8+dt5+edge} 0 {5*slot+5*slot/8+dt5} 0 {5*slot+5*slot/8+dt5+edge} {vdd}
+ {6*slot+slot/8+dt6} {vdd} {6*slot+slot/8+dt6+edge} 0 {6*slot+5*slot/8+dt6} 0 {6*slot+5*slot/8+dt6+edge} {vdd}
+ {7*slot+slot/8+dt7} {vdd} {7*slot+slot/8+dt7+edge} 0 {7*slot+5*slot/8+dt7} 0 {7*slot+5*slot/8+dt7+edge} {vdd}
+ {8*slot+slot/8+dt8} {vdd} {8*slot+slot/8+dt8+edge} 0 {8*slot+5*slot/8+dt8} 0 {8*slot+5*slot/8+dt8+edge} {vdd}
+ {9*slot+slot/8+dt9} {vdd} {9*slot+slot/8+dt9+edge} 0 {9*slot+5*slot/8+dt9} 0 {9*slot+5*slot/8+dt9+edge} {vdd}
+ {10*slot+slot/8+dt10} {vdd} {10*slot+slot/8+dt10+edge} 0 {10*slot+5*slot/8+dt10} 0 {10*slot+5*slot/8+dt10+edge} {vdd}
+ {11*slot+slot/8+dt11} {vdd} {11*slot+slot/8+dt11+edge} 0 {11*slot+5*slot/8+dt11} 0 {11*slot+5*slot/8+dt11+edge} {vdd}
+ {12*slot+slot/8+dt12} {vdd} {12*slot+slot/8+dt12+edge} 0 {12*slot+5*slot/8+dt12} 0 {12*slot+5*slot/8+dt12+edge} {vdd}
+ {13*slot+slot/8+dt13} {vdd} {13*slot+slot/8+dt13+edge} 0 {13*slot+5*slot/8+dt13} 0 {13*slot+5*slot/8+dt13+edge} {vdd}
+ {14*slot+slot/8+dt14} {vdd} {14*slot+slot/8+dt14+edge} 0 {14*slot+5*slot/8+dt14} 0 {14*slot+5*slot/8+dt14+edge} {vdd}
+ {15*slot+slot/8+dt15} {vdd} {15*slot+slot/8+dt15+edge} 0 {15*slot+5*slot/8+dt15} 0 {15*slot+5*slot/8+dt15+edge} {vdd}
+ )

* MULBP leads, so the rising pair raises OUT and the falling pair lowers it
xtipp vdd 0 lead mulbpp trip_inverter
xtinp vdd 0 lag mulbnp trip_inverter
xdecp vdd 0 vdd mulbpp mulbnp upbp dnp state_decoder
xswapp vdd 0 vdd mulbpp mulbnp pdp pdbp eqp mcswap_driver
xoutp vdd 0 upbp dnp outp output_stage
vpleads outp 0 {vdd/2}
cmulbpp mulbpp 0 {cmulb}
cmulbnp mulbnp 0 {cmulb}
cpdp pdp 0 {cpd}
cpdbp pdbp 0 {cpdb}
ceqp eqp 0 {ceq}
cupbp upbp 0 {cupb}
cdnp dnp 0 {cdn}

* MULBN leads, so the rising pair lowers OUT and the falling pair raises it
xtipn vdd 0 lag mulbpn trip_inverter
xtinn vdd 0 lead mulbnn trip_inverter
xdecn vdd 0 vdd mulbpn mulbnn upbn dnn state_decoder
xswapn vdd 0 vdd mulbpn mulbnn pdn pdbn eqn mcswap_driver
xoutn vdd 0 upbn dnn outn output_stage
vnleads outn 0 {vdd/2}
cmulbpn mulbpn 0 {cmulb}
cmulbnn mulbnn 0 {cmulb}
cpdn pdn 0 {cpd}
cpdbn pdbn 0 {cpdb}
ceqn eqn 0 {ceq}
cupbn upbn 0 {cupb}
cdnn dnn 0 {cdn}

.save v(mulbpp) v(mulbnp) v(mulbpn) v(mulbnn) i(vpleads) i(vnleads)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata pulse_loss.txt v(mulbpp) v(mulbnp) v(mulbpn) v(mulbnn) i(vpleads) i(vnleads)
echo design deck finished
quit
.endc
