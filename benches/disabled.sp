* rotor_ota supply current with EN low
.include ../blocks/rotor_ota.spice
.param vdd=0.5

vdd vdd 0 {vdd}

* EN held low through a source resistance, the core wired as the follower
venable enable_source 0 0
renable enable_source en 10k
vin src 0 {0.5*vdd}
rin src inp 100k
cl out 0 15p
xdut vdd 0 en inp out out rotor_ota
.ic v(out)={0.5*vdd}

* MUL parks at VDD through the direct pfets in a few tens of microseconds at ss,
* so the current is read over the last 50 us of 200 us.
.save i(vdd)
.control
set num_threads=1
tran 100n 200u
meas tran idd avg i(vdd) from=150u to=200u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
.endc
.end
