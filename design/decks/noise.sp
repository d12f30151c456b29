* c_element pair held where it decides, input-referred noise
.param vdd=0.5 level=0.5 phase=0 trip=0.23 rsource=100k cmulbp=10f cmulbn=10f

vdd vdd 0 {vdd}

* PD at the level of one phase, low for the pull-up and high for the pull-down
vpd pd 0 {phase*vdd}

* INP through the benches' source resistance, a plain R so that it keeps its thermal noise
* INN is the hold node, held at the level because the loop is stopped
vin src 0 dc {level*vdd} ac 1
rsource src inp {rsource}
vinn inn 0 {level*vdd}

* the input stage as in rotor_ota, equaliser open between swaps
xcep vdd 0 inp inn pd mulp c_element
xcen vdd 0 inn inp pd muln c_element
xeq vdd 0 0 mulp muln equaliser
xtip vdd 0 mulp mulbp trip_inverter
xtin vdd 0 muln mulbn trip_inverter
cmulbp mulbp 0 {cmulbp}
cmulbn mulbn 0 {cmulbn}

* both MUL held at the trip point, so their wiring sits across the sources and is left out
* vholdp carries an ac value because .noise silently writes nothing for an input source without one
vholdp mulp 0 dc {trip} ac 0
vholdn muln 0 dc {trip}

* decision = I(MULN) - I(MULP) at 1 V/A, the current difference that sets which side trips first
hdecn decision mid vholdn 1
hdecp mid 0 vholdp -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let hold_p = i(vholdp)
let hold_n = i(vholdn)
print hold_p hold_n

ac lin 1 1 1
let gain_real = vr(decision)
let gain_imag = vi(decision)
print gain_real gain_imag

* every noise generator's own spectrum goes into noise1
noise v(decision) vin dec $points $fstart $fstop 1
setplot noise1
wrdata decision.txt all

* the trip inverter's first stage, referred to its input at MUL
noise v(xtip.n1) vholdp dec $points $fstart $fstop
setplot noise3
wrdata trip.txt inoise_spectrum onoise_spectrum

echo design deck finished
quit
.endc
