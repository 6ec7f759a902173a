* Operating-point guesses for the blocks of kalmod (instance xdut) whose cells carry none, from the
* slow_cold state; every corner converges from them. Plain numbers only: ngspice rejects a braced value
* on a node that does not exist, and a node that a cell no longer has is ignored with a warning.

* COMPARATOR, IDLE
.nodeset v(xdut.xcmp.clkb)=1.1 v(xdut.xcmp.cn)=0.44 v(xdut.xcmp.cp)=0.44 v(xdut.xcmp.d1)=0.00
.nodeset v(xdut.xcmp.d2)=0.00 v(xdut.xcmp.mn)=0.44 v(xdut.xcmp.mp)=0.44 v(xdut.xcmp.nb)=0.40
.nodeset v(xdut.xcmp.o1n)=0.17 v(xdut.xcmp.o1p)=0.17 v(xdut.xcmp.o2n)=0.20 v(xdut.xcmp.o2p)=0.20
.nodeset v(xdut.xcmp.ob)=0.00 v(xdut.xcmp.pb)=0.51 v(xdut.xcmp.q)=1.1 v(xdut.xcmp.qb)=0.00
.nodeset v(xdut.xcmp.s1)=0.92 v(xdut.xcmp.s1a)=0.78 v(xdut.xcmp.s2)=0.70 v(xdut.xcmp.s2a)=0.00
.nodeset v(xdut.xcmp.selqb)=1.1 v(xdut.xcmp.swapb)=1.1 v(xdut.xcmp.t)=0.00 v(xdut.xcmp.x1)=0.00
.nodeset v(xdut.xcmp.x1b)=1.1 v(xdut.xcmp.x2)=0.00 v(xdut.xcmp.x2b)=1.1

* LO GENERATOR AND MIXER, EN LOW
* Each guess is given twice: by hierarchical name for the schematic, and by the flat name of the
* extraction (xlo.a becomes xlo_a). ngspice ignores, with a warning, the spelling a netlist lacks.
* Without these guesses the operating point falls back to a transient one at typ and at both slow
* corners on the schematic, and at typ on the extraction.
.nodeset v(xdut.xcore.lo0)=0.00 v(xdut.xcore.lo1)=0.00 v(xdut.xcore.lo2)=0.00 v(xdut.xcore.lo3)=0.00
.nodeset v(xdut.xcore.xlo.a)=0.00 v(xdut.xcore.xlo.ab)=1.08 v(xdut.xcore.xlo.b)=0.00 v(xdut.xcore.xlo.bb)=1.08
.nodeset v(xdut.xcore.xlo.ckn)=0.00 v(xdut.xcore.xlo.cknb)=1.08 v(xdut.xcore.xlo.ckns)=0.00
.nodeset v(xdut.xcore.xlo.cknsb)=1.08 v(xdut.xcore.xlo.ckp)=0.00 v(xdut.xcore.xlo.ckpb)=1.08
.nodeset v(xdut.xcore.xlo.ckps)=0.00 v(xdut.xcore.xlo.ckpsb)=1.08 v(xdut.xcore.xlo.enb)=1.08
.nodeset v(xdut.xcore.xlo.m1n)=1.08 v(xdut.xcore.xlo.m1p)=0.00 v(xdut.xcore.xlo.n1n)=1.08
.nodeset v(xdut.xcore.xlo.n1p)=0.00 v(xdut.xcore.xlo.xla.m)=0.00 v(xdut.xcore.xlo.xla.mb)=1.08
.nodeset v(xdut.xcore.xlo.xla.t1)=1.08 v(xdut.xcore.xlo.xla.t2)=0.00 v(xdut.xcore.xlo.xla.u1)=1.08
.nodeset v(xdut.xcore.xlo.xla.u2)=0.19 v(xdut.xcore.xlo.xlb.m)=0.00 v(xdut.xcore.xlo.xlb.mb)=1.08
.nodeset v(xdut.xcore.xlo.xlb.t1)=0.00 v(xdut.xcore.xlo.xlb.t2)=0.00 v(xdut.xcore.xlo.xlb.u1)=1.08
.nodeset v(xdut.xcore.xlo.xlb.u2)=1.08 v(xdut.xcore.xlo.xp0.n1)=0.00 v(xdut.xcore.xlo.xp0.n2)=0.00
.nodeset v(xdut.xcore.xlo.xp0.x)=1.08 v(xdut.xcore.xlo.xp0.y)=0.00 v(xdut.xcore.xlo.xp0.yb)=1.08
.nodeset v(xdut.xcore.xlo.xp0.yd)=0.00 v(xdut.xcore.xlo.xp0.yr)=1.08 v(xdut.xcore.xlo.xp0.zn)=1.08
.nodeset v(xdut.xcore.xlo.xp1.n1)=0.00 v(xdut.xcore.xlo.xp1.n2)=0.00 v(xdut.xcore.xlo.xp1.x)=1.08
.nodeset v(xdut.xcore.xlo.xp1.y)=0.00 v(xdut.xcore.xlo.xp1.yb)=1.08 v(xdut.xcore.xlo.xp1.yd)=0.00
.nodeset v(xdut.xcore.xlo.xp1.yr)=1.08 v(xdut.xcore.xlo.xp1.zn)=1.08 v(xdut.xcore.xlo.xp2.n1)=0.00
.nodeset v(xdut.xcore.xlo.xp2.n2)=0.00 v(xdut.xcore.xlo.xp2.x)=1.08 v(xdut.xcore.xlo.xp2.y)=0.00
.nodeset v(xdut.xcore.xlo.xp2.yb)=1.08 v(xdut.xcore.xlo.xp2.yd)=0.00 v(xdut.xcore.xlo.xp2.yr)=1.08
.nodeset v(xdut.xcore.xlo.xp2.zn)=1.08 v(xdut.xcore.xlo.xp3.n1)=0.00 v(xdut.xcore.xlo.xp3.n2)=0.00
.nodeset v(xdut.xcore.xlo.xp3.x)=1.08 v(xdut.xcore.xlo.xp3.y)=0.00 v(xdut.xcore.xlo.xp3.yb)=1.08
.nodeset v(xdut.xcore.xlo.xp3.yd)=0.00 v(xdut.xcore.xlo.xp3.yr)=1.08 v(xdut.xcore.xlo.xp3.zn)=1.08
.nodeset v(xdut.xcore.xmx.bd)=0.43 v(xdut.xcore.xmx.bo)=0.36 v(xdut.xcore.xmx.cz)=0.14
.nodeset v(xdut.xcore.xmx.enb)=1.1 v(xdut.xcore.xmx.g0)=0.01 v(xdut.xcore.xmx.g1)=0.01
.nodeset v(xdut.xcore.xmx.g2)=0.01 v(xdut.xcore.xmx.g3)=0.01 v(xdut.xcore.xmx.pg)=0.45
.nodeset v(xdut.xcore.xmx.tail)=0.96 v(xdut.xcore.xmx.vb)=0.01 v(xdut.xcore.xmx.vfb)=0.44
.nodeset v(xdut.xcore.xmx.vu)=0.14
.nodeset v(xdut.xcore.xlo_a)=0.00 v(xdut.xcore.xlo_ab)=1.08 v(xdut.xcore.xlo_b)=0.00 v(xdut.xcore.xlo_bb)=1.08
.nodeset v(xdut.xcore.xlo_ckn)=0.00 v(xdut.xcore.xlo_cknb)=1.08 v(xdut.xcore.xlo_ckns)=0.00
.nodeset v(xdut.xcore.xlo_cknsb)=1.08 v(xdut.xcore.xlo_ckp)=0.00 v(xdut.xcore.xlo_ckpb)=1.08
.nodeset v(xdut.xcore.xlo_ckps)=0.00 v(xdut.xcore.xlo_ckpsb)=1.08 v(xdut.xcore.xlo_enb)=1.08
.nodeset v(xdut.xcore.xlo_m1n)=1.08 v(xdut.xcore.xlo_m1p)=0.00 v(xdut.xcore.xlo_n1n)=1.08
.nodeset v(xdut.xcore.xlo_n1p)=0.00 v(xdut.xcore.xlo_xla_m)=0.00 v(xdut.xcore.xlo_xla_mb)=1.08
.nodeset v(xdut.xcore.xlo_xla_t1)=1.08 v(xdut.xcore.xlo_xla_t2)=0.00 v(xdut.xcore.xlo_xla_u1)=1.08
.nodeset v(xdut.xcore.xlo_xla_u2)=0.19 v(xdut.xcore.xlo_xlb_m)=0.00 v(xdut.xcore.xlo_xlb_mb)=1.08
.nodeset v(xdut.xcore.xlo_xlb_t1)=0.00 v(xdut.xcore.xlo_xlb_t2)=0.00 v(xdut.xcore.xlo_xlb_u1)=1.08
.nodeset v(xdut.xcore.xlo_xlb_u2)=1.08 v(xdut.xcore.xlo_xp0_n1)=0.00 v(xdut.xcore.xlo_xp0_n2)=0.00
.nodeset v(xdut.xcore.xlo_xp0_x)=1.08 v(xdut.xcore.xlo_xp0_y)=0.00 v(xdut.xcore.xlo_xp0_yb)=1.08
.nodeset v(xdut.xcore.xlo_xp0_yd)=0.00 v(xdut.xcore.xlo_xp0_yr)=1.08 v(xdut.xcore.xlo_xp0_zn)=1.08
.nodeset v(xdut.xcore.xlo_xp1_n1)=0.00 v(xdut.xcore.xlo_xp1_n2)=0.00 v(xdut.xcore.xlo_xp1_x)=1.08
.nodeset v(xdut.xcore.xlo_xp1_y)=0.00 v(xdut.xcore.xlo_xp1_yb)=1.08 v(xdut.xcore.xlo_xp1_yd)=0.00
.nodeset v(xdut.xcore.xlo_xp1_yr)=1.08 v(xdut.xcore.xlo_xp1_zn)=1.08 v(xdut.xcore.xlo_xp2_n1)=0.00
.nodeset v(xdut.xcore.xlo_xp2_n2)=0.00 v(xdut.xcore.xlo_xp2_x)=1.08 v(xdut.xcore.xlo_xp2_y)=0.00
.nodeset v(xdut.xcore.xlo_xp2_yb)=1.08 v(xdut.xcore.xlo_xp2_yd)=0.00 v(xdut.xcore.xlo_xp2_yr)=1.08
.nodeset v(xdut.xcore.xlo_xp2_zn)=1.08 v(xdut.xcore.xlo_xp3_n1)=0.00 v(xdut.xcore.xlo_xp3_n2)=0.00
.nodeset v(xdut.xcore.xlo_xp3_x)=1.08 v(xdut.xcore.xlo_xp3_y)=0.00 v(xdut.xcore.xlo_xp3_yb)=1.08
.nodeset v(xdut.xcore.xlo_xp3_yd)=0.00 v(xdut.xcore.xlo_xp3_yr)=1.08 v(xdut.xcore.xlo_xp3_zn)=1.08
.nodeset v(xdut.xcore.xmx_bd)=0.43 v(xdut.xcore.xmx_bo)=0.36 v(xdut.xcore.xmx_cz)=0.14
.nodeset v(xdut.xcore.xmx_enb)=1.1 v(xdut.xcore.xmx_g0)=0.01 v(xdut.xcore.xmx_g1)=0.01
.nodeset v(xdut.xcore.xmx_g2)=0.01 v(xdut.xcore.xmx_g3)=0.01 v(xdut.xcore.xmx_pg)=0.45
.nodeset v(xdut.xcore.xmx_tail)=0.96 v(xdut.xcore.xmx_vb)=0.01 v(xdut.xcore.xmx_vfb)=0.44
.nodeset v(xdut.xcore.xmx_vu)=0.14

* I TRIM DAC
.nodeset v(xdut.xti.d0b)=1.1 v(xdut.xti.d1b)=1.1 v(xdut.xti.d2b)=1.1 v(xdut.xti.d3b)=1.1
.nodeset v(xdut.xti.d4b)=1.1 v(xdut.xti.d5b)=1.1 v(xdut.xti.d6b)=1.1 v(xdut.xti.d7b)=0.00
.nodeset v(xdut.xti.kg)=0.36 v(xdut.xti.o1)=0.45 v(xdut.xti.oa)=0.45 v(xdut.xti.otail)=0.77
.nodeset v(xdut.xti.pg)=0.36 v(xdut.xti.s0)=0.58 v(xdut.xti.s1)=0.60 v(xdut.xti.s2)=0.62
.nodeset v(xdut.xti.s3)=0.64 v(xdut.xti.s4)=0.67 v(xdut.xti.s5)=0.71 v(xdut.xti.s6)=0.70
.nodeset v(xdut.xti.s7)=0.69 v(xdut.xti.v1)=0.51 v(xdut.xti.vbp)=0.53 v(xdut.xti.vfb)=0.20
.nodeset v(xdut.xti.vr)=0.20

* Q TRIM DAC
.nodeset v(xdut.xtq.d0b)=1.1 v(xdut.xtq.d1b)=1.1 v(xdut.xtq.d2b)=1.1 v(xdut.xtq.d3b)=1.1
.nodeset v(xdut.xtq.d4b)=1.1 v(xdut.xtq.d5b)=1.1 v(xdut.xtq.d6b)=1.1 v(xdut.xtq.d7b)=0.00
.nodeset v(xdut.xtq.kg)=0.36 v(xdut.xtq.o1)=0.45 v(xdut.xtq.oa)=0.45 v(xdut.xtq.otail)=0.77
.nodeset v(xdut.xtq.pg)=0.36 v(xdut.xtq.s0)=0.58 v(xdut.xtq.s1)=0.60 v(xdut.xtq.s2)=0.62
.nodeset v(xdut.xtq.s3)=0.64 v(xdut.xtq.s4)=0.67 v(xdut.xtq.s5)=0.71 v(xdut.xtq.s6)=0.70
.nodeset v(xdut.xtq.s7)=0.69 v(xdut.xtq.v1)=0.51 v(xdut.xtq.vbp)=0.53 v(xdut.xtq.vfb)=0.20
.nodeset v(xdut.xtq.vr)=0.20
