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
* fb starts low, as the divider leaves reset. The bias cell's loop also has a state with no
* current, so Newton is pointed at the conducting one. The /2 starts with both latches decided, as
* noise and mismatch leave them in silicon: with its AC-coupled clock pairs balanced, Newton fails
* on its latch at fast and -40 C.
.nodeset v(fb)=0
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

* A 10 GOhm shunt left the whole top without an operating point at slow; 100 MOhm converges there
* and draws at most 19 nA from a node.
.option method=trap rshunt=1e8
.csparam tstep={tstep} stop={stop}
.control
set num_threads=1
tran $&tstep $&stop 0 $&tstep
wrdata transistor.dat v(ref_in) v(fb) v(clk_out) i(vsupply) i(vsupply_cml) v(st_locked) v(st_tracking) v(st_d3) v(st_d2) v(st_d1) v(st_d0) v(first_edge) v(held) v(code) v(word) v(held_word)
rusage all
.endc
.end
