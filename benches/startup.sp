* start-up of the follower from inner nodes preset to a rail
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5 preset=0

* supply
vdd vdd 0 {vdd}

* EN from the kit's strongest inverter, high from the start so it can't overwrite the presets
venable enable_source 0 0
renable enable_source enable_in 10k
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__clkinv_16

vin src 0 {level*vdd}
rin src inp 100k
cl out 0 {cload}
xdut vdd 0 en inp out rotor_follower

* hold node at the input, every inner node at one rail; inner nodes of the blocks go by
* their names in the flat extracted netlist, where xcep.up becomes xcep_up
.ic v(out)={level*vdd}
.ic v(xdut.xota.mulp)={preset*vdd} v(xdut.xota.muln)={preset*vdd}
.ic v(xdut.xota.mulbp)={preset*vdd} v(xdut.xota.mulbn)={preset*vdd}
.ic v(xdut.xota.pd)={preset*vdd} v(xdut.xota.eq)={preset*vdd}
.ic v(xdut.xota.upb)={preset*vdd} v(xdut.xota.dn)={preset*vdd}
.ic v(xdut.xota.xcep_up)={preset*vdd} v(xdut.xota.xcep_down)={preset*vdd}
.ic v(xdut.xota.xcen_up)={preset*vdd} v(xdut.xota.xcen_down)={preset*vdd}
.ic v(xdut.xota.xtip_n1)={preset*vdd} v(xdut.xota.xtip_n2)={preset*vdd}
.ic v(xdut.xota.xtin_n1)={preset*vdd} v(xdut.xota.xtin_n2)={preset*vdd}
.ic v(xdut.xota.xeq_eqb)={preset*vdd}
.ic v(xdut.xota.xswap_enb)={preset*vdd} v(xdut.xota.xswap_x1)={preset*vdd}
.ic v(xdut.xota.xswap_x2)={preset*vdd} v(xdut.xota.xswap_x)={preset*vdd}
.ic v(xdut.xota.xswap_x3)={preset*vdd} v(xdut.xota.xswap_xn)={preset*vdd}
.ic v(xdut.xota.xswap_d1)={preset*vdd} v(xdut.xota.xswap_dp)={preset*vdd}
.ic v(xdut.xota.xswap_dn)={preset*vdd} v(xdut.xota.xswap_pdb)={preset*vdd}
.ic v(xdut.xota.xswap_e1)={preset*vdd} v(xdut.xota.xswap_e2)={preset*vdd}
.ic v(xdut.xota.xswap_e3)={preset*vdd} v(xdut.xota.xswap_e4)={preset*vdd}
.ic v(xdut.xota.xswap_eqb)={preset*vdd}
.ic v(xdut.xota.xdec_mulbpn)={preset*vdd} v(xdut.xota.xdec_mulbnn)={preset*vdd}
.ic v(xdut.xota.xdec_enb)={preset*vdd} v(xdut.xota.xdec_u1)={preset*vdd}
.ic v(xdut.xota.xdec_u2)={preset*vdd} v(xdut.xota.xdec_d1)={preset*vdd}
.ic v(xdut.xota.xdec_d2)={preset*vdd}

* 280 us to show a start within 250 us, then the 70 us window for the final output
.save v(out) v(xdut.xota.pd) v(vdd)
.control
set num_threads=1
tran 10n 350u 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(xdut.xota.pd) v(vdd)
.endc
.end
