* loop: divider restart on the whole analog top, N = 16 to 12 with the DCO held at its N = 16 code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/rufous_tick.sp

* The logic's side is held by bench sources. Band and code stay at the preset of the transistor
* run (the lock point of N = 16), so the run shows the divider's restart alone. The programme bits
* and the restart change 0.2 ns after a falling edge of ref, as d_cosim's logic does, and the
* programme register takes them at the next rising edge (switch + 5 ns); the restart falls one
* reference cycle later, and the count starts there.
.param band=5 code=377 keeper=9
.param period=10n first=6n switch={first+2*period+period/2+0.2n} stop={first+8*period}
* 50 steps a DCO cycle at 3.2 GHz
.param tstep=6.25p
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)} c4={floor(code/16)-2*floor(code/32)}
.param c5={floor(code/32)-2*floor(code/64)} c6={floor(code/64)-2*floor(code/128)}
.param c7={floor(code/128)-2*floor(code/256)} c8={floor(code/256)-2*floor(code/512)}
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
.param k0={keeper-2*floor(keeper/2)} k1={floor(keeper/2)-2*floor(keeper/4)}
.param k2={floor(keeper/4)-2*floor(keeper/8)} k3={floor(keeper/8)}

vsupply vdd 0 {vdd}
vsupply_cml vdd_cml 0 {vdd_cml}

* reference: 40 ps edges through a source impedance, first rising edge at 6 ns
vref ref_src 0 pulse(0 {vdd} {first-20p} 40p 40p {period/2-40p} {period})
rref ref_src ref_in 100
cref ref_in 0 20f

* band, code and keeper
vband0 l_band0 0 {b0*vdd}
vband1 l_band1 0 {b1*vdd}
vband2 l_band2 0 {b2*vdd}
vcode0 l_code0 0 {c0*vdd}
vcode1 l_code1 0 {c1*vdd}
vcode2 l_code2 0 {c2*vdd}
vcode3 l_code3 0 {c3*vdd}
vcode4 l_code4 0 {c4*vdd}
vcode5 l_code5 0 {c5*vdd}
vcode6 l_code6 0 {c6*vdd}
vcode7 l_code7 0 {c7*vdd}
vcode8 l_code8 0 {c8*vdd}
vkeeper0 l_keeper0 0 {k0*vdd}
vkeeper1 l_keeper1 0 {k1*vdd}
vkeeper2 l_keeper2 0 {k2*vdd}
vkeeper3 l_keeper3 0 {k3*vdd}

* N = 16 (n16) until the switch, then N = 12 (p2), with the restart high for one reference cycle
vp0 l_p0 0 0
vp1 l_p1 0 0
vp2 l_p2 0 pwl(0 0 {switch} 0 {switch+30p} {vdd})
vn16 l_n16 0 pwl(0 {vdd} {switch} {vdd} {switch+30p} 0)
vrestart l_restart 0 pwl(0 0 {switch} 0 {switch+30p} {vdd} {switch+period} {vdd} {switch+period+30p} 0)

xtop vdd vdd_cml 0 ref_in clk_out fb dco_p dco_n l_band0 l_band1 l_band2
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8 l_p0 l_p1 l_p2 l_n16 l_restart
+ l_keeper0 l_keeper1 l_keeper2 l_keeper3 ref_logic up0_logic up1_logic up2_logic up3_logic
+ dn0_logic dn1_logic dn2_logic dn3_logic count_clk rufous_tick_analog

* tile load: two halves of a pi model
cload1 clk_out 0 0.25p
rload clk_out clk_tile 50
cload2 clk_tile 0 0.25p

* The balanced ring sits at its metastable point after the operating point, so it is kicked.
ikick dco_p 0 pulse(0 200u 50p 20p 20p 50p 1)

* start-up state, as in the transistor run's deck
.nodeset v(fb)=0
.nodeset v(xtop.xbias.pg)={vdd_cml-0.95} v(xtop.xbias.n1)=0.3
.ic v(xtop.xdiv2.mp)={vdd_cml} v(xtop.xdiv2.mn)={vdd_cml-0.4} v(xtop.out_p)={vdd_cml} v(xtop.out_n)={vdd_cml-0.4}

* The bank and the programme register start at their presets: each slave (net5, Q) and its feedback
* node (net2) are set, because with ref low through the operating point they hold what Newton picks.
.ic v(xtop.xdco.xrb0.net5)={b0*vdd} v(xtop.xdco.xrb0.net2)={(1-b0)*vdd}
.ic v(xtop.xdco.xrb1.net5)={b1*vdd} v(xtop.xdco.xrb1.net2)={(1-b1)*vdd}
.ic v(xtop.xdco.xrb2.net5)={b2*vdd} v(xtop.xdco.xrb2.net2)={(1-b2)*vdd}
.ic v(xtop.xdco.xrc0.net5)={c0*vdd} v(xtop.xdco.xrc0.net2)={(1-c0)*vdd}
.ic v(xtop.xdco.xrc1.net5)={c1*vdd} v(xtop.xdco.xrc1.net2)={(1-c1)*vdd}
.ic v(xtop.xdco.xrc2.net5)={c2*vdd} v(xtop.xdco.xrc2.net2)={(1-c2)*vdd}
.ic v(xtop.xdco.xrc3.net5)={c3*vdd} v(xtop.xdco.xrc3.net2)={(1-c3)*vdd}
.ic v(xtop.xdco.xrc4.net5)={c4*vdd} v(xtop.xdco.xrc4.net2)={(1-c4)*vdd}
.ic v(xtop.xdco.xrc5.net5)={c5*vdd} v(xtop.xdco.xrc5.net2)={(1-c5)*vdd}
.ic v(xtop.xdco.xrc6.net5)={c6*vdd} v(xtop.xdco.xrc6.net2)={(1-c6)*vdd}
.ic v(xtop.xdco.xrc7.net5)={c7*vdd} v(xtop.xdco.xrc7.net2)={(1-c7)*vdd}
.ic v(xtop.xdco.xrc8.net5)={c8*vdd} v(xtop.xdco.xrc8.net2)={(1-c8)*vdd}
.ic v(xtop.xrp0.net5)=0 v(xtop.xrp0.net2)={vdd}
.ic v(xtop.xrp1.net5)=0 v(xtop.xrp1.net2)={vdd}
.ic v(xtop.xrp2.net5)=0 v(xtop.xrp2.net2)={vdd}
.ic v(xtop.xrn16.net5)={vdd} v(xtop.xrn16.net2)=0
.ic v(xtop.xrrestart.net5)=0 v(xtop.xrrestart.net2)={vdd}
.ic v(xtop.xdivider.xrestart.net5)=0 v(xtop.xdivider.xrestart.net2)={vdd}

* The divider's CML cell, TSPC cells and retiming flop start decided, and so do the output latches
* of the detector's SAFFs (q low): with no node shunt their held and balanced nodes leave the
* operating point without a solution.
.ic v(xtop.xdivider.xcell1.qmp)={vdd_cml} v(xtop.xdivider.xcell1.qmn)={vdd_cml-0.3} v(xtop.xdivider.c1p)={vdd_cml} v(xtop.xdivider.c1n)={vdd_cml-0.3}
.ic v(xtop.xdivider.xcell2.qb)={vdd} v(xtop.xdivider.xcell2.mb)={vdd} v(xtop.xdivider.xcell2.y_a)={vdd} v(xtop.xdivider.xcell2.y_b)={vdd} v(xtop.xdivider.xcell2.x_a)=0 v(xtop.xdivider.xcell2.x_b)=0
.ic v(xtop.xdivider.xcell3.qb)={vdd} v(xtop.xdivider.xcell3.mb)={vdd} v(xtop.xdivider.xcell3.y_a)={vdd} v(xtop.xdivider.xcell3.y_b)={vdd} v(xtop.xdivider.xcell3.x_a)=0 v(xtop.xdivider.xcell3.x_b)=0
.ic v(xtop.xdivider.xcell4.qb)={vdd} v(xtop.xdivider.xcell4.mb)={vdd} v(xtop.xdivider.xcell4.y_a)={vdd} v(xtop.xdivider.xcell4.y_b)={vdd} v(xtop.xdivider.xcell4.x_a)=0 v(xtop.xdivider.xcell4.x_b)=0
.ic v(xtop.xdivider.xretime.qb)={vdd} v(xtop.xdivider.xretime.x_a)={vdd} v(xtop.xdivider.xretime.y_a)={vdd}
.ic v(xtop.xpd.xsaff_up0.q)=0 v(xtop.xpd.xsaff_up0.qb)={vdd} v(xtop.xpd.xsaff_up1.q)=0 v(xtop.xpd.xsaff_up1.qb)={vdd} v(xtop.xpd.xsaff_up2.q)=0 v(xtop.xpd.xsaff_up2.qb)={vdd} v(xtop.xpd.xsaff_up3.q)=0 v(xtop.xpd.xsaff_up3.qb)={vdd}
.ic v(xtop.xpd.xsaff_dn0.q)=0 v(xtop.xpd.xsaff_dn0.qb)={vdd} v(xtop.xpd.xsaff_dn1.q)=0 v(xtop.xpd.xsaff_dn1.qb)={vdd} v(xtop.xpd.xsaff_dn2.q)=0 v(xtop.xpd.xsaff_dn2.qb)={vdd} v(xtop.xpd.xsaff_dn3.q)=0 v(xtop.xpd.xsaff_dn3.qb)={vdd}

* Start values for every node of the divider, the /2 and the detector, from the whole top's
* operating point at typical (band 5, code 377, N = 16, keeper code 7). Without a node shunt Newton
* finds the top's operating point from these at all three corners and fails without them.
.nodeset v(xtop.xdiv2.cn)=0.965412 v(xtop.xdiv2.cp)=0.965412 v(xtop.xdiv2.el1)=0.996287 v(xtop.xdiv2.el2)=0.996281 v(xtop.xdiv2.et1)=0.996977 v(xtop.xdiv2.et2)=0.996281
.nodeset v(xtop.xdiv2.mn)=1.4 v(xtop.xdiv2.mp)=1.8 v(xtop.xdiv2.nb)=0.482464 v(xtop.xdiv2.tail1)=0.315476 v(xtop.xdiv2.tail2)=0.31546 v(xtop.xdiv2.xccn.1)=1.67479
.nodeset v(xtop.xdiv2.xccp.1)=1.67479 v(xtop.xdiv2.xq1a.t)=1.3935 v(xtop.xdiv2.xq1b.t)=2.29748e-07 v(xtop.xdiv2.xq1c.t)=0.701188 v(xtop.xdiv2.xq1d.t)=4.6859e-07 v(xtop.xdiv2.xq2a.t)=0.701318
.nodeset v(xtop.xdiv2.xq2b.t)=4.68689e-07 v(xtop.xdiv2.xq2c.t)=0.701318 v(xtop.xdiv2.xq2d.t)=4.68689e-07 v(xtop.xdivider.c1n)=1.64564 v(xtop.xdivider.c1p)=1.64541 v(xtop.xdivider.fbd)=1.19994
.nodeset v(xtop.xdivider.fbq)=1.19996 v(xtop.xdivider.mod2)=1.19988 v(xtop.xdivider.mod3)=1.20899e-07 v(xtop.xdivider.mod3x)=1.19994 v(xtop.xdivider.mod4)=1.19988 v(xtop.xdivider.n16b)=5.9337e-08
.nodeset v(xtop.xdivider.q1)=0.0340485 v(xtop.xdivider.q1b)=1.19994 v(xtop.xdivider.q2)=1.19979 v(xtop.xdivider.q3)=1.84871e-07 v(xtop.xdivider.q4)=1.19993 v(xtop.xdivider.restart_b)=1.19987
.nodeset v(xtop.xdivider.restart_bq)=1.19994 v(xtop.xdivider.restart_q)=5.92344e-08 v(xtop.xdivider.restart_tie)=1.19986 v(xtop.xdivider.xcell1.cfn)=0.784513 v(xtop.xdivider.xcell1.cfp)=1.12817 v(xtop.xdivider.xcell1.eh_a)=0.86206
.nodeset v(xtop.xdivider.xcell1.eh_b)=1.03752 v(xtop.xdivider.xcell1.eh_c)=0.99439 v(xtop.xdivider.xcell1.eh_d)=1.17424 v(xtop.xdivider.xcell1.emn)=1.7988 v(xtop.xdivider.xcell1.emp)=1.49044 v(xtop.xdivider.xcell1.en)=1.79964
.nodeset v(xtop.xdivider.xcell1.ep)=1.49055 v(xtop.xdivider.xcell1.es_a)=1.03245 v(xtop.xdivider.xcell1.es_b)=0.862061 v(xtop.xdivider.xcell1.es_c)=1.17325 v(xtop.xdivider.xcell1.es_d)=0.99439 v(xtop.xdivider.xcell1.qmn)=1.64513
.nodeset v(xtop.xdivider.xcell1.qmp)=1.64509 v(xtop.xdivider.xcell1.t_a)=0.470556 v(xtop.xdivider.xcell1.t_b)=0.470557 v(xtop.xdivider.xcell1.t_c)=0.478624 v(xtop.xdivider.xcell1.t_d)=0.478624 v(xtop.xdivider.xcell1.vref)=1.63632
.nodeset v(xtop.xdivider.xcell1.w)=6.53506e-08 v(xtop.xdivider.xcell1.wb)=1.79986 v(xtop.xdivider.xcell1.ws)=2.96475e-08 v(xtop.xdivider.xcell1.x1.net2)=0.84146 v(xtop.xdivider.xcell1.x1.net4)=1.1999 v(xtop.xdivider.xcell1.xqa1.t)=0.000969916
.nodeset v(xtop.xdivider.xcell1.xqa2.t)=2.77186e-06 v(xtop.xdivider.xcell1.xqa3.t)=0.000682203 v(xtop.xdivider.xcell1.xqa4.t)=0.695086 v(xtop.xdivider.xcell1.xqa5.t)=0.69605 v(xtop.xdivider.xcell1.xqb1.t)=0.695524 v(xtop.xdivider.xcell1.xqb2.t)=0.696325
.nodeset v(xtop.xdivider.xcell1.xqb3.t)=0.000788387 v(xtop.xdivider.xcell1.xqb4.t)=0.000794728 v(xtop.xdivider.xcell1.xqc1.t)=2.44329e-06 v(xtop.xdivider.xcell1.xqc2.t)=0.000833744 v(xtop.xdivider.xcell1.xqc3.t)=3.41461e-06 v(xtop.xdivider.xcell1.xqc4.t)=1.52552e-05
.nodeset v(xtop.xdivider.xcell1.xqc5.t)=0.884821 v(xtop.xdivider.xcell1.xqd1.t)=1.52711e-05 v(xtop.xdivider.xcell1.xqd2.t)=0.885015 v(xtop.xdivider.xcell1.xqd3.t)=1.6014e-08 v(xtop.xdivider.xcell1.xqd4.t)=0.000794381 v(xtop.xdivider.xcell2.a_a)=1.19994
.nodeset v(xtop.xdivider.xcell2.a_b)=1.19997 v(xtop.xdivider.xcell2.b_a)=0.876324 v(xtop.xdivider.xcell2.b_b)=0.876372 v(xtop.xdivider.xcell2.c_a)=2.98222e-08 v(xtop.xdivider.xcell2.c_b)=3.03131e-08 v(xtop.xdivider.xcell2.d_a)=1.19989
.nodeset v(xtop.xdivider.xcell2.d_b)=0.00241355 v(xtop.xdivider.xcell2.e)=8.35409e-08 v(xtop.xdivider.xcell2.mb)=0.00292371 v(xtop.xdivider.xcell2.qb)=0.00185342 v(xtop.xdivider.xcell2.r_a)=1.97663e-08 v(xtop.xdivider.xcell2.r_b)=1.99236e-08
.nodeset v(xtop.xdivider.xcell2.x1.net2)=0.84146 v(xtop.xdivider.xcell2.x1.net4)=1.1999 v(xtop.xdivider.xcell2.x_a)=1.19986 v(xtop.xdivider.xcell2.x_b)=1.19992 v(xtop.xdivider.xcell2.y_a)=1.19991 v(xtop.xdivider.xcell2.y_b)=1.19991
.nodeset v(xtop.xdivider.xcell3.a_a)=0.00642409 v(xtop.xdivider.xcell3.a_b)=0.00930632 v(xtop.xdivider.xcell3.b_a)=1.10244e-08 v(xtop.xdivider.xcell3.b_b)=1.10244e-08 v(xtop.xdivider.xcell3.c_a)=0.838725 v(xtop.xdivider.xcell3.c_b)=0.838731
.nodeset v(xtop.xdivider.xcell3.d_a)=0.000162555 v(xtop.xdivider.xcell3.d_b)=3.18634e-08 v(xtop.xdivider.xcell3.e)=5.92104e-08 v(xtop.xdivider.xcell3.mb)=1.19991 v(xtop.xdivider.xcell3.qb)=1.19982 v(xtop.xdivider.xcell3.r_a)=1.67285e-08
.nodeset v(xtop.xdivider.xcell3.r_b)=1.67285e-08 v(xtop.xdivider.xcell3.x1.net2)=0.00134143 v(xtop.xdivider.xcell3.x1.net4)=1.19996 v(xtop.xdivider.xcell3.x_a)=1.12063e-08 v(xtop.xdivider.xcell3.x_b)=4.29647e-08 v(xtop.xdivider.xcell3.y_a)=0.00205396
.nodeset v(xtop.xdivider.xcell3.y_b)=0.00205403 v(xtop.xdivider.xcell4.a_a)=1.19994 v(xtop.xdivider.xcell4.a_b)=1.19993 v(xtop.xdivider.xcell4.b_a)=0.876492 v(xtop.xdivider.xcell4.b_b)=0.876513 v(xtop.xdivider.xcell4.c_a)=2.92963e-08
.nodeset v(xtop.xdivider.xcell4.c_b)=2.94989e-08 v(xtop.xdivider.xcell4.d_a)=1.19989 v(xtop.xdivider.xcell4.d_b)=2.89776e-08 v(xtop.xdivider.xcell4.e)=8.35409e-08 v(xtop.xdivider.xcell4.mb)=0.00293868 v(xtop.xdivider.xcell4.qb)=0.00185759
.nodeset v(xtop.xdivider.xcell4.r_a)=1.95978e-08 v(xtop.xdivider.xcell4.r_b)=1.96627e-08 v(xtop.xdivider.xcell4.x1.net2)=0.84146 v(xtop.xdivider.xcell4.x1.net4)=1.1999 v(xtop.xdivider.xcell4.x_a)=1.19986 v(xtop.xdivider.xcell4.x_b)=1.19988
.nodeset v(xtop.xdivider.xcell4.y_a)=1.19991 v(xtop.xdivider.xcell4.y_b)=1.19991 v(xtop.xdivider.xconv.an)=0.879663 v(xtop.xdivider.xconv.ap)=0.879663 v(xtop.xdivider.xconv.dummy)=0.0340562 v(xtop.xdivider.xconv.i1)=0.704794
.nodeset v(xtop.xdivider.xconv.i2)=0.704794 v(xtop.xdivider.xconv.m1)=0.58653 v(xtop.xdivider.xconv.m2)=0.58653 v(xtop.xdivider.xconv.nb)=0.56957 v(xtop.xdivider.xconv.o1)=0.58653 v(xtop.xdivider.xconv.o2)=0.58653
.nodeset v(xtop.xdivider.xconv.t1)=0.230845 v(xtop.xdivider.xconv.t2)=0.230845 v(xtop.xdivider.xconv.xccn.1)=1.64564 v(xtop.xdivider.xconv.xccp.1)=1.64541 v(xtop.xdivider.xext.net2)=3.41634e-08 v(xtop.xdivider.xext.net3)=0.00402212
.nodeset v(xtop.xdivider.xfbdrive.net1)=1.06582e-07 v(xtop.xdivider.xrestart.clkneg)=8.37311e-08 v(xtop.xdivider.xrestart.clkpos)=1.1999 v(xtop.xdivider.xrestart.db)=1.19995 v(xtop.xdivider.xrestart.net1)=1.19994 v(xtop.xdivider.xrestart.net2)=1.2
.nodeset v(xtop.xdivider.xrestart.net3)=0.00223651 v(xtop.xdivider.xrestart.net4)=3.54381e-08 v(xtop.xdivider.xrestart.net5)=0 v(xtop.xdivider.xrestart.net6)=1.19957 v(xtop.xdivider.xrestart.net7)=1.19976 v(xtop.xdivider.xrestart.net8)=1.9528e-08
.nodeset v(xtop.xdivider.xrestart.net9)=0.824225 v(xtop.xdivider.xrestart.net10)=2.27067e-08 v(xtop.xdivider.xrestart.net11)=2.27071e-08 v(xtop.xdivider.xrestart.net12)=8.22979e-09 v(xtop.xdivider.xrestartbuf.net1)=1.04089e-07 v(xtop.xdivider.xrestarttie.net1)=0.000326998
.nodeset v(xtop.xdivider.xrestarttie.net2)=1.19993 v(xtop.xdivider.xrestarttie.net3)=2.66165e-08 v(xtop.xdivider.xretime.a_a)=0.00462061 v(xtop.xdivider.xretime.b_a)=0.00354832 v(xtop.xdivider.xretime.c_a)=1.03066e-08 v(xtop.xdivider.xretime.qb)=0.00265119
.nodeset v(xtop.xdivider.xretime.x_a)=1.13834e-08 v(xtop.xdivider.xretime.y_a)=1.19993 v(xtop.xdivider.xsel.net1)=2.30509e-09 v(xtop.xdivider.xsel.net3)=9.2907e-08 v(xtop.xdivider.xsel.net4)=0.00462776 v(xtop.xdivider.xsel.net5)=1.19998
.nodeset v(xtop.xdivider.xsel.net6)=1.65959e-07 v(xtop.xdivider.xsel.sb)=8.41891e-08
.nodeset v(xtop.xpd.fbb)=1.19999 v(xtop.xpd.ge2)=7.7734e-08 v(xtop.xpd.ge4)=9.56564e-08 v(xtop.xpd.ge6)=9.55763e-08 v(xtop.xpd.ge10)=9.54776e-08 v(xtop.xpd.ge12)=9.54299e-08
.nodeset v(xtop.xpd.ge14)=7.7303e-08 v(xtop.xpd.ra)=0.0328609 v(xtop.xpd.rb)=1.1999 v(xtop.xpd.refb)=7.49057e-08 v(xtop.xpd.sa)=0.542647 v(xtop.xpd.sb)=0.318513
.nodeset v(xtop.xpd.seg1)=1.19963 v(xtop.xpd.seg2)=1.19963 v(xtop.xpd.seg3)=1.1999 v(xtop.xpd.seg4)=1.19977 v(xtop.xpd.seg5)=1.1999 v(xtop.xpd.seg6)=1.19983
.nodeset v(xtop.xpd.seg7)=1.1999 v(xtop.xpd.seg8)=1.19994 v(xtop.xpd.seg9)=1.1999 v(xtop.xpd.seg10)=1.19991 v(xtop.xpd.seg11)=1.1999 v(xtop.xpd.seg12)=1.19995
.nodeset v(xtop.xpd.seg13)=1.1999 v(xtop.xpd.seg14)=1.19997 v(xtop.xpd.seg15)=1.19998 v(xtop.xpd.xbuf_fb.net1)=1.06546e-07 v(xtop.xpd.xbuf_ref.net1)=1.19998 v(xtop.xpd.xgen_a.n1)=0.0082214
.nodeset v(xtop.xpd.xgen_a.n2)=0.016282 v(xtop.xpd.xgen_a.ro)=1.19993 v(xtop.xpd.xgen_a.rob)=1.62387e-07 v(xtop.xpd.xgen_a.t)=1.19998 v(xtop.xpd.xgen_a.xcr.1)=0.0328609 v(xtop.xpd.xgen_a.xcs.1)=0.542647
.nodeset v(xtop.xpd.xgen_a.xct.1)=1.19998 v(xtop.xpd.xgen_b.n1)=0.220197 v(xtop.xpd.xgen_b.n2)=2.50325e-07 v(xtop.xpd.xgen_b.ro)=1.27998e-07 v(xtop.xpd.xgen_b.rob)=1.19996 v(xtop.xpd.xgen_b.t)=0.907638
.nodeset v(xtop.xpd.xgen_b.xcr.1)=1.1999 v(xtop.xpd.xgen_b.xcs.1)=0.318513 v(xtop.xpd.xgen_b.xct.1)=0.907638 v(xtop.xpd.xkeep_a.k1)=0.00646554 v(xtop.xpd.xkeep_a.k2)=0.00646484 v(xtop.xpd.xkeep_a.k3)=0.00642152
.nodeset v(xtop.xpd.xkeep_a.k4)=0.00644038 v(xtop.xpd.xkeep_a.k5)=0.00642019 v(xtop.xpd.xkeep_a.k6)=0.00642961 v(xtop.xpd.xkeep_a.k7)=0.00641908 v(xtop.xpd.xkeep_a.k8)=0.00641207 v(xtop.xpd.xkeep_a.k9)=0.0064182
.nodeset v(xtop.xpd.xkeep_a.k10)=0.00641498 v(xtop.xpd.xkeep_a.k11)=0.00641709 v(xtop.xpd.xkeep_a.k12)=0.00640843 v(xtop.xpd.xkeep_a.k13)=0.0064162 v(xtop.xpd.xkeep_a.k14)=0.00640526 v(xtop.xpd.xkeep_a.k15)=0.00640159
.nodeset v(xtop.xpd.xkeep_b.k1)=1.19983 v(xtop.xpd.xkeep_b.k2)=1.19983 v(xtop.xpd.xkeep_b.k3)=1.19982 v(xtop.xpd.xkeep_b.k4)=1.19982 v(xtop.xpd.xkeep_b.k5)=1.19981 v(xtop.xpd.xkeep_b.k6)=1.19981
.nodeset v(xtop.xpd.xkeep_b.k7)=1.1998 v(xtop.xpd.xkeep_b.k8)=1.1998 v(xtop.xpd.xkeep_b.k9)=1.19979 v(xtop.xpd.xkeep_b.k10)=1.19978 v(xtop.xpd.xkeep_b.k11)=1.19977 v(xtop.xpd.xkeep_b.k12)=1.19977
.nodeset v(xtop.xpd.xkeep_b.k13)=1.19974 v(xtop.xpd.xkeep_b.k14)=1.1997 v(xtop.xpd.xkeep_b.k15)=1.19965 v(xtop.xpd.xline_a.m0)=7.69621e-08 v(xtop.xpd.xline_a.m1)=8.64729e-08 v(xtop.xpd.xline_a.m2)=8.64729e-08
.nodeset v(xtop.xpd.xline_a.m3)=8.64729e-08 v(xtop.xpd.xline_a.m4)=6.31101e-08 v(xtop.xpd.xline_b.m0)=1.2 v(xtop.xpd.xline_b.m1)=1.19999 v(xtop.xpd.xline_b.m2)=1.19999 v(xtop.xpd.xline_b.m3)=1.19999
.nodeset v(xtop.xpd.xline_b.m4)=1.2 v(xtop.xpd.xsaff_dn0.db)=7.93895e-08 v(xtop.xpd.xsaff_dn0.o1)=1.19978 v(xtop.xpd.xsaff_dn0.o2)=1.19978 v(xtop.xpd.xsaff_dn0.p1)=1.19995 v(xtop.xpd.xsaff_dn0.p2)=0.00813154
.nodeset v(xtop.xpd.xsaff_dn0.qb)=1.19992 v(xtop.xpd.xsaff_dn0.s2)=7.76753e-08 v(xtop.xpd.xsaff_dn0.tail)=0.859792 v(xtop.xpd.xsaff_dn0.x1)=1.19992 v(xtop.xpd.xsaff_dn0.x2)=1.19996 v(xtop.xpd.xsaff_dn1.db)=7.93895e-08
.nodeset v(xtop.xpd.xsaff_dn1.o1)=1.19978 v(xtop.xpd.xsaff_dn1.o2)=1.19978 v(xtop.xpd.xsaff_dn1.p1)=1.19995 v(xtop.xpd.xsaff_dn1.p2)=0.00813154 v(xtop.xpd.xsaff_dn1.qb)=1.19992 v(xtop.xpd.xsaff_dn1.s2)=7.76753e-08
.nodeset v(xtop.xpd.xsaff_dn1.tail)=0.859792 v(xtop.xpd.xsaff_dn1.x1)=1.19992 v(xtop.xpd.xsaff_dn1.x2)=1.19996 v(xtop.xpd.xsaff_dn2.db)=7.93895e-08 v(xtop.xpd.xsaff_dn2.o1)=1.19978 v(xtop.xpd.xsaff_dn2.o2)=1.19978
.nodeset v(xtop.xpd.xsaff_dn2.p1)=1.19995 v(xtop.xpd.xsaff_dn2.p2)=0.00813154 v(xtop.xpd.xsaff_dn2.qb)=1.19992 v(xtop.xpd.xsaff_dn2.s2)=7.76753e-08 v(xtop.xpd.xsaff_dn2.tail)=0.859792 v(xtop.xpd.xsaff_dn2.x1)=1.19992
.nodeset v(xtop.xpd.xsaff_dn2.x2)=1.19996 v(xtop.xpd.xsaff_dn3.db)=7.93895e-08 v(xtop.xpd.xsaff_dn3.o1)=1.19978 v(xtop.xpd.xsaff_dn3.o2)=1.19978 v(xtop.xpd.xsaff_dn3.p1)=1.19995 v(xtop.xpd.xsaff_dn3.p2)=0.00813154
.nodeset v(xtop.xpd.xsaff_dn3.qb)=1.19992 v(xtop.xpd.xsaff_dn3.s2)=7.76753e-08 v(xtop.xpd.xsaff_dn3.tail)=0.859792 v(xtop.xpd.xsaff_dn3.x1)=1.19992 v(xtop.xpd.xsaff_dn3.x2)=1.19996 v(xtop.xpd.xsaff_up0.db)=1.19995
.nodeset v(xtop.xpd.xsaff_up0.o1)=1.19989 v(xtop.xpd.xsaff_up0.o2)=2.8519e-07 v(xtop.xpd.xsaff_up0.p1)=1.19995 v(xtop.xpd.xsaff_up0.p2)=0.00833393 v(xtop.xpd.xsaff_up0.qb)=1.19992 v(xtop.xpd.xsaff_up0.s2)=1.19993
.nodeset v(xtop.xpd.xsaff_up0.tail)=7.76289e-08 v(xtop.xpd.xsaff_up0.x1)=0.00468222 v(xtop.xpd.xsaff_up0.x2)=2.00901e-07 v(xtop.xpd.xsaff_up1.db)=1.19995 v(xtop.xpd.xsaff_up1.o1)=1.19989 v(xtop.xpd.xsaff_up1.o2)=2.8519e-07
.nodeset v(xtop.xpd.xsaff_up1.p1)=1.19995 v(xtop.xpd.xsaff_up1.p2)=0.00833393 v(xtop.xpd.xsaff_up1.qb)=1.19992 v(xtop.xpd.xsaff_up1.s2)=1.19993 v(xtop.xpd.xsaff_up1.tail)=7.76289e-08 v(xtop.xpd.xsaff_up1.x1)=0.00468222
.nodeset v(xtop.xpd.xsaff_up1.x2)=2.00901e-07 v(xtop.xpd.xsaff_up2.db)=1.19995 v(xtop.xpd.xsaff_up2.o1)=1.19989 v(xtop.xpd.xsaff_up2.o2)=2.8519e-07 v(xtop.xpd.xsaff_up2.p1)=1.19995 v(xtop.xpd.xsaff_up2.p2)=0.00833393
.nodeset v(xtop.xpd.xsaff_up2.qb)=1.19992 v(xtop.xpd.xsaff_up2.s2)=1.19993 v(xtop.xpd.xsaff_up2.tail)=7.76289e-08 v(xtop.xpd.xsaff_up2.x1)=0.00468222 v(xtop.xpd.xsaff_up2.x2)=2.00901e-07 v(xtop.xpd.xsaff_up3.db)=1.19995
.nodeset v(xtop.xpd.xsaff_up3.o1)=1.19989 v(xtop.xpd.xsaff_up3.o2)=2.8519e-07 v(xtop.xpd.xsaff_up3.p1)=1.19995 v(xtop.xpd.xsaff_up3.p2)=0.00833393 v(xtop.xpd.xsaff_up3.qb)=1.19992 v(xtop.xpd.xsaff_up3.s2)=1.19993
.nodeset v(xtop.xpd.xsaff_up3.tail)=7.76289e-08 v(xtop.xpd.xsaff_up3.x1)=0.00468222 v(xtop.xpd.xsaff_up3.x2)=2.00901e-07 v(xtop.xpd.xseg1.net1)=1.19969 v(xtop.xpd.xseg1.net2)=1.19977 v(xtop.xpd.xseg1.net3)=1.19988
.nodeset v(xtop.xpd.xseg2.net2)=1.19973 v(xtop.xpd.xseg2.net3)=1.19986 v(xtop.xpd.xseg3.net1)=0.00160289 v(xtop.xpd.xseg3.net2)=1.19996 v(xtop.xpd.xseg4.net1)=1.19988 v(xtop.xpd.xseg5.net1)=0.00160289
.nodeset v(xtop.xpd.xseg5.net2)=1.19996 v(xtop.xpd.xseg6.net1)=0.00160284 v(xtop.xpd.xseg6.net2)=1.19994 v(xtop.xpd.xseg7.net1)=0.00160289 v(xtop.xpd.xseg7.net2)=1.19996 v(xtop.xpd.xseg9.net1)=0.0016029
.nodeset v(xtop.xpd.xseg9.net2)=1.19996 v(xtop.xpd.xseg10.net1)=0.00210741 v(xtop.xpd.xseg10.net14)=1.19994 v(xtop.xpd.xseg11.net1)=0.00160289 v(xtop.xpd.xseg11.net2)=1.19996 v(xtop.xpd.xseg12.net1)=0.00160294
.nodeset v(xtop.xpd.xseg13.net1)=0.00160289 v(xtop.xpd.xseg13.net2)=1.19996 v(xtop.xpd.xseg14.net2)=0.00160325 v(xtop.xpd.xseg14.net3)=2.17158e-05 v(xtop.xpd.xseg15.net2)=0.00160327 v(xtop.xpd.xseg15.net3)=2.17202e-05
.nodeset v(xtop.xpd.xseg15.net5)=3.01563e-07 v(xtop.xpd.ya)=1.19993 v(xtop.xpd.ya0)=1.19998 v(xtop.xpd.ya1)=1.19998 v(xtop.xpd.ya2)=1.19998 v(xtop.xpd.ya3)=1.19998
.nodeset v(xtop.xpd.yb)=1.35192e-07 v(xtop.xpd.yb0)=9.01212e-08 v(xtop.xpd.yb1)=9.01316e-08 v(xtop.xpd.yb2)=9.01316e-08 v(xtop.xpd.yb3)=9.01319e-08

.option method=trap
.csparam tstep={tstep} stop={stop}
.control
set num_threads=1
set wr_singlescale
tran $&tstep $&stop 0 $&tstep
wrdata retarget.dat v(ref_in) v(fb) v(xtop.out_p)-v(xtop.out_n) v(xtop.restart) v(xtop.xdivider.restart_b) v(xtop.xdivider.q1)
rusage all
.endc
.end
