* hold-node ripple with a toggling inverter chain on the follower's supply
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5

* shared supply behind 10 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable ramp 0 pwl(0 0 1u 0 2u 1)
ben en 0 v=v(vdd)*v(ramp)

vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower
.ic v(out)={level*vdd}

* aggressor: 100 kHz into eight inv_4
vtoggle a0 0 pulse(0 {vdd} 20u 1n 1n 4.999u 10u)
xinv1 a0 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_4
xinv2 a1 0 0 vdd vdd a2 sky130_fd_sc_hd__inv_4
xinv3 a2 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_4
xinv4 a3 0 0 vdd vdd a4 sky130_fd_sc_hd__inv_4
xinv5 a4 0 0 vdd vdd a5 sky130_fd_sc_hd__inv_4
xinv6 a5 0 0 vdd vdd a6 sky130_fd_sc_hd__inv_4
xinv7 a6 0 0 vdd vdd a7 sky130_fd_sc_hd__inv_4
xinv8 a7 0 0 vdd vdd a8 sky130_fd_sc_hd__inv_4

.save v(out) v(xdut.xota.pd) v(vdd) v(a8)
.control
set num_threads=1
tran 10n 150u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(out) v(xdut.xota.pd) v(vdd) v(a8)
.endc
.end
