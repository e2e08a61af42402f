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

.option method=trap rshunt=1e8
.csparam tstep={tstep} stop={stop}
.control
set num_threads=1
set wr_singlescale
tran $&tstep $&stop 0 $&tstep
wrdata retarget.dat v(ref_in) v(fb) v(xtop.out_p)-v(xtop.out_n) v(xtop.restart) v(xtop.xdivider.restart_b) v(xtop.xdivider.q1)
rusage all
.endc
.end
