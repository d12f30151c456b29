* start-up of the follower from inner nodes preset to a rail
.include ../blocks/rotor_follower.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.5 cload=150p level=0.5 preset=0

* maximum time step, chosen per corner, which the supply tells apart
.param maxstep={vdd < 0.475 ? 5n : (vdd < 0.525 ? 2.5n : 1.25n)}
.csparam maxstep={maxstep}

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

* hold node at the input, every inner node of the schematic at one rail
.ic v(out)={level*vdd}
.ic v(xdut.xota.mulp)={preset*vdd} v(xdut.xota.muln)={preset*vdd}
.ic v(xdut.xota.mulbp)={preset*vdd} v(xdut.xota.mulbn)={preset*vdd}
.ic v(xdut.xota.pd)={preset*vdd} v(xdut.xota.eq)={preset*vdd}
.ic v(xdut.xota.upb)={preset*vdd} v(xdut.xota.dn)={preset*vdd}
.ic v(xdut.xota.xin.enb)={preset*vdd} v(xdut.xota.xin.tp1)={preset*vdd} v(xdut.xota.xin.tp2)={preset*vdd}
.ic v(xdut.xota.xin.tp3)={preset*vdd} v(xdut.xota.xin.tp4)={preset*vdd} v(xdut.xota.xin.tp5)={preset*vdd}
.ic v(xdut.xota.xin.sp)={preset*vdd} v(xdut.xota.xin.dpp)={preset*vdd} v(xdut.xota.xin.dpn)={preset*vdd}
.ic v(xdut.xota.xin.sn)={preset*vdd} v(xdut.xota.xin.tn)={preset*vdd} v(xdut.xota.xin.pdx)={preset*vdd}
.ic v(xdut.xota.xin.pg)={preset*vdd}
.ic v(xdut.xota.xtip.p1)={preset*vdd} v(xdut.xota.xtip.p2)={preset*vdd} v(xdut.xota.xtip.p3)={preset*vdd}
.ic v(xdut.xota.xtip.n1)={preset*vdd} v(xdut.xota.xtip.n2)={preset*vdd}
.ic v(xdut.xota.xtin.p1)={preset*vdd} v(xdut.xota.xtin.p2)={preset*vdd} v(xdut.xota.xtin.p3)={preset*vdd}
.ic v(xdut.xota.xtin.n1)={preset*vdd} v(xdut.xota.xtin.n2)={preset*vdd}
.ic v(xdut.xota.xeq.eqb)={preset*vdd}
.ic v(xdut.xota.xswap.enb)={preset*vdd} v(xdut.xota.xswap.x1)={preset*vdd} v(xdut.xota.xswap.x2)={preset*vdd}
.ic v(xdut.xota.xswap.x)={preset*vdd} v(xdut.xota.xswap.x3)={preset*vdd} v(xdut.xota.xswap.xn)={preset*vdd}
.ic v(xdut.xota.xswap.da)={preset*vdd} v(xdut.xota.xswap.dp)={preset*vdd} v(xdut.xota.xswap.db)={preset*vdd}
.ic v(xdut.xota.xswap.d1)={preset*vdd} v(xdut.xota.xswap.dn)={preset*vdd} v(xdut.xota.xswap.pdb)={preset*vdd}
.ic v(xdut.xota.xswap.e1)={preset*vdd} v(xdut.xota.xswap.eqb)={preset*vdd} v(xdut.xota.xswap.e2)={preset*vdd}
.ic v(xdut.xota.xswap.e3)={preset*vdd} v(xdut.xota.xswap.e4)={preset*vdd}
.ic v(xdut.xota.xdec.enb)={preset*vdd} v(xdut.xota.xdec.a)={preset*vdd} v(xdut.xota.xdec.b)={preset*vdd}
.ic v(xdut.xota.xdec.a1)={preset*vdd} v(xdut.xota.xdec.b1)={preset*vdd} v(xdut.xota.xdec.c1)={preset*vdd}
.ic v(xdut.xota.xdec.c)={preset*vdd} v(xdut.xota.xdec.d)={preset*vdd} v(xdut.xota.xdec.d1)={preset*vdd}
.ic v(xdut.xota.xdec.hb)={preset*vdd} v(xdut.xota.xdec.h1)={preset*vdd} v(xdut.xota.xdec.h2)={preset*vdd}
.ic v(xdut.xota.xdec.hl)={preset*vdd} v(xdut.xota.xdec.hb1)={preset*vdd} v(xdut.xota.xdec.e1)={preset*vdd}
.ic v(xdut.xota.xdec.hb2)={preset*vdd} v(xdut.xota.xdec.hb3)={preset*vdd} v(xdut.xota.xdec.hb4)={preset*vdd}
.ic v(xdut.xota.xdec.hbe)={preset*vdd} v(xdut.xota.xdec.e2)={preset*vdd} v(xdut.xota.xdec.hl1)={preset*vdd}
.ic v(xdut.xota.xdec.hl2)={preset*vdd} v(xdut.xota.xdec.hl3)={preset*vdd} v(xdut.xota.xdec.hl4)={preset*vdd}
.ic v(xdut.xota.xdec.hle)={preset*vdd} v(xdut.xota.xdec.u2)={preset*vdd} v(xdut.xota.xdec.u1)={preset*vdd}
.ic v(xdut.xota.xdec.v2)={preset*vdd} v(xdut.xota.xdec.v1)={preset*vdd} v(xdut.xota.xdec.u3)={preset*vdd}
.ic v(xdut.xota.xdec.uq)={preset*vdd} v(xdut.xota.xdec.u4)={preset*vdd} v(xdut.xota.xdec.v3)={preset*vdd}
.ic v(xdut.xota.xdec.dq)={preset*vdd} v(xdut.xota.xdec.v4)={preset*vdd} v(xdut.xota.xdec.up)={preset*vdd}
.ic v(xdut.xota.xdec.dn1)={preset*vdd} v(xdut.xota.xdec.dn2)={preset*vdd}
.ic v(xdut.xota.xout.po)={preset*vdd}

* 280 us to show a start within 250 us, then the 70 us window for the final output
.save v(out) v(xdut.xota.pd) v(vdd)
.control
set num_threads=1
tran $&maxstep 350u 0 $&maxstep
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(xdut.xota.pd) v(vdd)
.endc
.end
