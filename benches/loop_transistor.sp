* loop: the whole loop on transistors, released near lock with fb start late
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/rufous_tick.sp

* The bank captures the preset at the first rising edge of ref (6 ns). A bench latch holds the time
* of the first fb edge after capture, and from switch on ref runs on that grid less start, so the
* first compared edge after first_after sees fb start late. The preset fit runs the same deck
* with the logic held in reset (release=0), ref left on its first grid (switch far beyond the
* run) and the code's integer LSB toggled by vpre15.
.param band=5 code=377.22 n=16 keeper=7 release=1
.param period=10n capture=12n switch=22.5n first_after=24.5n start=15p
.param stop=140.5n tstep=3.125p
.param phase_step=0 step_after=17n step_ramp=200p

* DCO slope that sets the filter's gains, as a table entry holds it (fraction of frequency a
* code in 2^-24, most significant bit first); 0 leaves the filter at its nominal slope
.param gain=9563
.param sl15={floor(gain/32768)-2*floor(gain/65536)} sl14={floor(gain/16384)-2*floor(gain/32768)} sl13={floor(gain/8192)-2*floor(gain/16384)}
.param sl12={floor(gain/4096)-2*floor(gain/8192)} sl11={floor(gain/2048)-2*floor(gain/4096)} sl10={floor(gain/1024)-2*floor(gain/2048)}
.param sl9={floor(gain/512)-2*floor(gain/1024)} sl8={floor(gain/256)-2*floor(gain/512)} sl7={floor(gain/128)-2*floor(gain/256)}
.param sl6={floor(gain/64)-2*floor(gain/128)} sl5={floor(gain/32)-2*floor(gain/64)} sl4={floor(gain/16)-2*floor(gain/32)}
.param sl3={floor(gain/8)-2*floor(gain/16)} sl2={floor(gain/4)-2*floor(gain/8)} sl1={floor(gain/2)-2*floor(gain/4)}
.param sl0={gain-2*floor(gain/2)}

* preset bits, most significant first: band, code in 1/64, N and keeper
.param code64={floor(code*64+0.5)}
.param pre26={floor(band/4)} pre25={floor(band/2)-2*floor(band/4)} pre24={band-2*floor(band/2)}
.param pre23={floor(code64/16384)-2*floor(code64/32768)} pre22={floor(code64/8192)-2*floor(code64/16384)}
.param pre21={floor(code64/4096)-2*floor(code64/8192)} pre20={floor(code64/2048)-2*floor(code64/4096)}
.param pre19={floor(code64/1024)-2*floor(code64/2048)} pre18={floor(code64/512)-2*floor(code64/1024)}
.param pre17={floor(code64/256)-2*floor(code64/512)} pre16={floor(code64/128)-2*floor(code64/256)}
.param pre15={floor(code64/64)-2*floor(code64/128)} pre14={floor(code64/32)-2*floor(code64/64)}
.param pre13={floor(code64/16)-2*floor(code64/32)} pre12={floor(code64/8)-2*floor(code64/16)}
.param pre11={floor(code64/4)-2*floor(code64/8)} pre10={floor(code64/2)-2*floor(code64/4)}
.param pre9={code64-2*floor(code64/2)}
.param pre8={floor(n/16)-2*floor(n/32)} pre7={floor(n/8)-2*floor(n/16)} pre6={floor(n/4)-2*floor(n/8)}
.param pre5={floor(n/2)-2*floor(n/4)} pre4={n-2*floor(n/2)}
.param pre3={floor(keeper/8)} pre2={floor(keeper/4)-2*floor(keeper/8)}
.param pre1={floor(keeper/2)-2*floor(keeper/4)} pre0={keeper-2*floor(keeper/2)}

vsupply vdd 0 {vdd}
vsupply_cml vdd_cml 0 {vdd_cml}

* Reference with real edges through a source impedance. It is held low until 3 ns, inside its low
* phase, because with ref high at the operating point the detector sits mid-compare and Newton
* fails at the fast corner. From step_after past the first compared edge every later edge comes
* phase_step late. The shift ramps in over step_ramp deep in ref's low phase, where the tanh sits
* flat, so no edge is bent.
bref ref_src 0 v=u(time-3n)*{vdd}/2*(1 + tanh(100*sin(2*3.14159265358979*(u({switch}-time)*(time+4n)/{period}
+ + u(time-{switch})*(time-({capture} + v(held) - {start})
+ - {phase_step}*u2((time - v(first_edge) - {step_after})/{step_ramp}))/{period}))))
rref ref_src ref_in 100
cref ref_in 0 20f

* time of the first fb edge after capture, held on a 1 F capacitor in seconds
ven en_a 0 pwl(0 0 {capture} 0 {capture+1p} 1)
.model fb_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
.model half_unit adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
aen [en_a] [den] half_unit
afbd [fb_half] [dfb] half_unit
bfbhalf fb_half 0 v=v(fb)/{vdd}
alatch den dfb null null dstop null fb_latch
astop [dstop] [stop_a] to_unit
bheld 0 held i=u(time-{capture})*(1-v(stop_a))
cheld held 0 1
bfirst first_edge 0 v=(({capture} + v(held) - {start})
+ + {period}*ceil(({first_after} - ({capture} + v(held) - {start}))/{period}))

* reset released just after the first compared edge
brst rst_a 0 v={vdd*release}*u(time - (({capture} + v(held) - {start})
+ + {period}*ceil(({first_after} - ({capture} + v(held) - {start}))/{period})) - 1n)

* logic in d_cosim with its presets
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p
vtie_lo tie_lo 0 0
aconst [tie_lo] [d_lo] to_digital
ain [ref_logic rst_a up0_logic up1_logic up2_logic up3_logic dn0_logic dn1_logic dn2_logic dn3_logic]
+ [dref drst du0 du1 du2 du3 dd0 dd1 dd2 dd3] to_digital
vpre26 pre26_a 0 {pre26*vdd}
vpre25 pre25_a 0 {pre25*vdd}
vpre24 pre24_a 0 {pre24*vdd}
vpre23 pre23_a 0 {pre23*vdd}
vpre22 pre22_a 0 {pre22*vdd}
vpre21 pre21_a 0 {pre21*vdd}
vpre20 pre20_a 0 {pre20*vdd}
vpre19 pre19_a 0 {pre19*vdd}
vpre18 pre18_a 0 {pre18*vdd}
vpre17 pre17_a 0 {pre17*vdd}
vpre16 pre16_a 0 {pre16*vdd}
vpre15 pre15_a 0 {pre15*vdd}
vpre14 pre14_a 0 {pre14*vdd}
vpre13 pre13_a 0 {pre13*vdd}
vpre12 pre12_a 0 {pre12*vdd}
vpre11 pre11_a 0 {pre11*vdd}
vpre10 pre10_a 0 {pre10*vdd}
vpre9 pre9_a 0 {pre9*vdd}
vpre8 pre8_a 0 {pre8*vdd}
vpre7 pre7_a 0 {pre7*vdd}
vpre6 pre6_a 0 {pre6*vdd}
vpre5 pre5_a 0 {pre5*vdd}
vpre4 pre4_a 0 {pre4*vdd}
vpre3 pre3_a 0 {pre3*vdd}
vpre2 pre2_a 0 {pre2*vdd}
vpre1 pre1_a 0 {pre1*vdd}
vpre0 pre0_a 0 {pre0*vdd}
apre [pre26_a pre25_a pre24_a pre23_a pre22_a pre21_a pre20_a pre19_a pre18_a pre17_a pre16_a pre15_a pre14_a
+ pre13_a pre12_a pre11_a pre10_a pre9_a pre8_a pre7_a pre6_a pre5_a pre4_a pre3_a pre2_a pre1_a pre0_a]
+ [dpre26 dpre25 dpre24 dpre23 dpre22 dpre21 dpre20 dpre19 dpre18 dpre17 dpre16 dpre15 dpre14
+ dpre13 dpre12 dpre11 dpre10 dpre9 dpre8 dpre7 dpre6 dpre5 dpre4 dpre3 dpre2 dpre1 dpre0] to_digital
vsl15 sl15_a 0 {sl15*vdd}
vsl14 sl14_a 0 {sl14*vdd}
vsl13 sl13_a 0 {sl13*vdd}
vsl12 sl12_a 0 {sl12*vdd}
vsl11 sl11_a 0 {sl11*vdd}
vsl10 sl10_a 0 {sl10*vdd}
vsl9 sl9_a 0 {sl9*vdd}
vsl8 sl8_a 0 {sl8*vdd}
vsl7 sl7_a 0 {sl7*vdd}
vsl6 sl6_a 0 {sl6*vdd}
vsl5 sl5_a 0 {sl5*vdd}
vsl4 sl4_a 0 {sl4*vdd}
vsl3 sl3_a 0 {sl3*vdd}
vsl2 sl2_a 0 {sl2*vdd}
vsl1 sl1_a 0 {sl1*vdd}
vsl0 sl0_a 0 {sl0*vdd}
asl [sl15_a sl14_a sl13_a sl12_a sl11_a sl10_a sl9_a sl8_a
+ sl7_a sl6_a sl5_a sl4_a sl3_a sl2_a sl1_a sl0_a]
+ [dsl15 dsl14 dsl13 dsl12 dsl11 dsl10 dsl9 dsl8 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0] to_digital
.model alogic_model d_cosim simulation="$ROOT/build/cosim/rufous_logic.so" delay=200p
alogic [dref drst du3 du2 du1 du0 dd3 dd2 dd1 dd0 d_lo d_lo
+ dsl15 dsl14 dsl13 dsl12 dsl11 dsl10 dsl9 dsl8 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0
+ dpre26 dpre25 dpre24 dpre23 dpre22 dpre21 dpre20 dpre19 dpre18 dpre17 dpre16 dpre15 dpre14
+ dpre13 dpre12 dpre11 dpre10 dpre9 dpre8 dpre7 dpre6 dpre5 dpre4 dpre3 dpre2 dpre1 dpre0]
+ [dig_band2 dig_band1 dig_band0 dig_code8 dig_code7 dig_code6 dig_code5 dig_code4 dig_code3 dig_code2
+ dig_code1 dig_code0 dig_p2 dig_p1 dig_p0 dig_n16 dig_keeper3 dig_keeper2 dig_keeper1 dig_keeper0
+ dig_locked dig_tracking dig_d2_3 dig_d2_2 dig_d2_1 dig_d2_0
+ dig_integral8 dig_integral7 dig_integral6 dig_integral5 dig_integral4 dig_held14 dig_held13
+ dig_held12 dig_held11 dig_held10 dig_held9 dig_held8 dig_held7 dig_held6 dig_held5 dig_held4
+ dig_held3 dig_held2 dig_held1 dig_held0 dig_word14 dig_word13 dig_word12 dig_word11 dig_word10
+ dig_word9 dig_word8 dig_word7 dig_word6 dig_word5 dig_word4 dig_word3 dig_word2 dig_word1
+ dig_word0] alogic_model
aout [dig_locked dig_tracking dig_d2_3 dig_d2_2 dig_d2_1 dig_d2_0 dig_band0 dig_band1 dig_band2
+ dig_code0 dig_code1 dig_code2 dig_code3 dig_code4 dig_code5 dig_code6 dig_code7 dig_code8
+ dig_p0 dig_p1 dig_p2 dig_n16 dig_keeper0 dig_keeper1 dig_keeper2 dig_keeper3]
+ [st_locked st_tracking st_d3 st_d2 st_d1 st_d0 l_band0 l_band1 l_band2
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8
+ l_p0 l_p1 l_p2 l_n16 l_keeper0 l_keeper1 l_keeper2 l_keeper3] to_analog

* the filter's word and the integral it holds (Q9.6), and the code written to the bank, in codes
aword [dig_word14 dig_word13 dig_word12 dig_word11 dig_word10 dig_word9 dig_word8 dig_word7
+ dig_word6 dig_word5 dig_word4 dig_word3 dig_word2 dig_word1 dig_word0 dig_held14 dig_held13
+ dig_held12 dig_held11 dig_held10 dig_held9 dig_held8 dig_held7 dig_held6 dig_held5 dig_held4
+ dig_held3 dig_held2 dig_held1 dig_held0]
+ [st_word14 st_word13 st_word12 st_word11 st_word10 st_word9 st_word8 st_word7 st_word6 st_word5
+ st_word4 st_word3 st_word2 st_word1 st_word0 st_held14 st_held13 st_held12 st_held11 st_held10
+ st_held9 st_held8 st_held7 st_held6 st_held5 st_held4 st_held3 st_held2 st_held1 st_held0] to_analog
bword word 0 v=(16384*v(st_word14) + 8192*v(st_word13) + 4096*v(st_word12) + 2048*v(st_word11)
+ + 1024*v(st_word10) + 512*v(st_word9) + 256*v(st_word8) + 128*v(st_word7) + 64*v(st_word6)
+ + 32*v(st_word5) + 16*v(st_word4) + 8*v(st_word3) + 4*v(st_word2) + 2*v(st_word1) + 1*v(st_word0))/64/{vdd}
bheld_word held_word 0 v=(16384*v(st_held14) + 8192*v(st_held13) + 4096*v(st_held12) + 2048*v(st_held11)
+ + 1024*v(st_held10) + 512*v(st_held9) + 256*v(st_held8) + 128*v(st_held7) + 64*v(st_held6)
+ + 32*v(st_held5) + 16*v(st_held4) + 8*v(st_held3) + 4*v(st_held2) + 2*v(st_held1) + 1*v(st_held0))/64/{vdd}
bcode code 0 v=(256*v(l_code8) + 128*v(l_code7) + 64*v(l_code6) + 32*v(l_code5) + 16*v(l_code4)
+ + 8*v(l_code3) + 4*v(l_code2) + 2*v(l_code1) + 1*v(l_code0))/{vdd}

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

* start-up state
* fb starts low, as the divider leaves reset, and the bench latch's capacitor starts empty, which it
* must be given because nothing else sets it at DC. The bias cell's loop also has a state with no
* current, so Newton is pointed at the conducting one. The /2 starts with both latches decided, as
* noise and mismatch leave them in silicon: with its AC-coupled clock pairs balanced, Newton fails
* on its latch at fast and -40 C.
.nodeset v(fb)=0
.ic v(held)=0
.nodeset v(xtop.xbias.pg)={vdd_cml-0.95} v(xtop.xbias.n1)=0.3
.ic v(xtop.xdiv2.mp)={vdd_cml} v(xtop.xdiv2.mn)={vdd_cml-0.4} v(xtop.out_p)={vdd_cml} v(xtop.out_n)={vdd_cml-0.4}

* The DAC's register bank starts at the preset band and integer code. With ref low through the
* operating point its slaves hold whatever Newton picks (band 0, code 0), and the DCO's creep
* would remember those 6 ns before the first capture. Each slave (net5, Q) and its feedback node
* (net2) are set.
.ic v(xtop.xdco.xrb0.net5)={pre24*vdd} v(xtop.xdco.xrb0.net2)={(1-pre24)*vdd}
.ic v(xtop.xdco.xrb1.net5)={pre25*vdd} v(xtop.xdco.xrb1.net2)={(1-pre25)*vdd}
.ic v(xtop.xdco.xrb2.net5)={pre26*vdd} v(xtop.xdco.xrb2.net2)={(1-pre26)*vdd}
.ic v(xtop.xdco.xrc0.net5)={pre15*vdd} v(xtop.xdco.xrc0.net2)={(1-pre15)*vdd}
.ic v(xtop.xdco.xrc1.net5)={pre16*vdd} v(xtop.xdco.xrc1.net2)={(1-pre16)*vdd}
.ic v(xtop.xdco.xrc2.net5)={pre17*vdd} v(xtop.xdco.xrc2.net2)={(1-pre17)*vdd}
.ic v(xtop.xdco.xrc3.net5)={pre18*vdd} v(xtop.xdco.xrc3.net2)={(1-pre18)*vdd}
.ic v(xtop.xdco.xrc4.net5)={pre19*vdd} v(xtop.xdco.xrc4.net2)={(1-pre19)*vdd}
.ic v(xtop.xdco.xrc5.net5)={pre20*vdd} v(xtop.xdco.xrc5.net2)={(1-pre20)*vdd}
.ic v(xtop.xdco.xrc6.net5)={pre21*vdd} v(xtop.xdco.xrc6.net2)={(1-pre21)*vdd}
.ic v(xtop.xdco.xrc7.net5)={pre22*vdd} v(xtop.xdco.xrc7.net2)={(1-pre22)*vdd}
.ic v(xtop.xdco.xrc8.net5)={pre23*vdd} v(xtop.xdco.xrc8.net2)={(1-pre23)*vdd}

* the divider's programme register and restart flop hold the preset's N, restart low
.ic v(xtop.xrp0.net5)={pre4*vdd} v(xtop.xrp0.net2)={(1-pre4)*vdd}
.ic v(xtop.xrp1.net5)={pre5*vdd} v(xtop.xrp1.net2)={(1-pre5)*vdd}
.ic v(xtop.xrp2.net5)={pre6*vdd} v(xtop.xrp2.net2)={(1-pre6)*vdd}
.ic v(xtop.xrn16.net5)={pre8*vdd} v(xtop.xrn16.net2)={(1-pre8)*vdd}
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

.option method=trap klu
.csparam tstep={tstep} stop={stop}
.control
set num_threads=1
tran $&tstep $&stop 0 $&tstep
wrdata transistor.dat v(ref_in) v(fb) v(clk_out) i(vsupply) i(vsupply_cml) v(st_locked) v(st_tracking) v(st_d3) v(st_d2) v(st_d1) v(st_d0) v(first_edge) v(held) v(code) v(word) v(held_word)
rusage all
.endc
.end
