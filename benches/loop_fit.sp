* loop: DCO fit on the whole analog top, the logic's side held by bench sources
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/rufous_tick.sp

* One band and code setting a window. The bank captures each at the window's rising ref edge, and
* the bench replaces vband0 to vcode8 with the settings, changing half a window before each edge.
.param window=6n windows=3 n=16 keeper=7
* 50 steps a cycle of the fastest band, 2.4 GHz
.param stop={1n+windows*window} tstep=4.167p
.param n16={floor(n/16)} pcode={n-8-8*floor(n/16)}
.param p0={pcode-2*floor(pcode/2)} p1={floor(pcode/2)-2*floor(pcode/4)} p2={floor(pcode/4)-2*floor(pcode/8)}
.param k0={keeper-2*floor(keeper/2)} k1={floor(keeper/2)-2*floor(keeper/4)}
.param k2={floor(keeper/4)-2*floor(keeper/8)} k3={floor(keeper/8)-2*floor(keeper/16)}

vsupply vdd 0 {vdd}
vsupply_cml vdd_cml 0 {vdd_cml}

* reference: 40 ps edges through a source impedance, high for half a window
vref ref_src 0 pulse(0 {vdd} {1n-20p} 40p 40p {window/2-40p} {window})
rref ref_src ref_in 100
cref ref_in 0 20f

* band and code start low, because the whole top finds its operating point only with them low
* (a band 5 start did not converge in 300 s)
vband0 l_band0 0 0
vband1 l_band1 0 0
vband2 l_band2 0 0
vcode0 l_code0 0 0
vcode1 l_code1 0 0
vcode2 l_code2 0 0
vcode3 l_code3 0 0
vcode4 l_code4 0 0
vcode5 l_code5 0 0
vcode6 l_code6 0 0
vcode7 l_code7 0 0
vcode8 l_code8 0 0
vp0 l_p0 0 {p0*vdd}
vp1 l_p1 0 {p1*vdd}
vp2 l_p2 0 {p2*vdd}
vn16 l_n16 0 {n16*vdd}
vkeeper0 l_keeper0 0 {k0*vdd}
vkeeper1 l_keeper1 0 {k1*vdd}
vkeeper2 l_keeper2 0 {k2*vdd}
vkeeper3 l_keeper3 0 {k3*vdd}

xtop vdd vdd_cml 0 ref_in clk_out fb dco_p dco_n l_band0 l_band1 l_band2
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8 l_p0 l_p1 l_p2 l_n16 0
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

.option method=trap rshunt=1e8
.csparam tstep={tstep} stop={stop}
.control
set num_threads=1
tran $&tstep $&stop 0 $&tstep
wrdata fit.dat v(xtop.out_cmos) v(dco_p) v(dco_n)
rusage all
.endc
.end
