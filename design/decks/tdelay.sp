* mcswap_driver delay t_D and EQ pulse, with the output stage's full drive at three OUT levels beside it
.param vdd=0.5 half=2u cmulb=1.5f cpd=2f ceq=1f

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
xswap vdd 0 vdd mulbp mulbn pd equalise mcswap_driver
cpd pd 0 {cpd}
ceq equalise 0 {ceq}

* real loads on PD and EQ
xcep vdd 0 mid mid pd mid c_element
xcen vdd 0 mid mid pd mid c_element
xeq vdd 0 equalise mid mid equaliser

* full drive, UPB low and DN high, into OUT held at 10, 50 and 90% of the supply
* each stage has its own supply and ground sources, so MPO and MNO are read apart
vout10 out10 0 {0.1*vdd}
vout90 out90 0 {0.9*vdd}
vpull10 pullup10 0 {vdd}
vpush10 pulldown10 0 0
xout10 pullup10 pulldown10 0 vdd out10 output_stage
vpull50 pullup50 0 {vdd}
vpush50 pulldown50 0 0
xout50 pullup50 pulldown50 0 vdd mid output_stage
vpull90 pullup90 0 {vdd}
vpush90 pulldown90 0 0
xout90 pullup90 pulldown90 0 vdd out90 output_stage

.save v(mulbp) v(mulbn) v(pd) v(equalise)
+ i(vpull10) i(vpush10) i(vpull50) i(vpush50) i(vpull90) i(vpush90)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $tmax $tstop 0 $tmax
wrdata tdelay.txt v(mulbp) v(mulbn) v(pd) v(equalise) i(vpull10) i(vpush10) i(vpull50) i(vpush50) i(vpull90) i(vpush90)
echo design deck finished
quit
.endc
