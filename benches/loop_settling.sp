* loop: settling run with the DCO fitted at the corner, an exact divider and the detector on transistors
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* The logic starts from band and code (the fitted lock point) and is released at release. fb starts
* start_error late at the first compared edge. The DCO runs at offset + slope * code.
.param band=5 code=377.22 n=16 keeper=7
.param slope=6.7e6 offset=-9e8 start_error=50p
.param period=10n release=30n cycles=50
.param stop={10n+(cycles+2)*period}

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

* reference: 40 ps edges through a source impedance, first rising edge at 10 ns
vref ref_src 0 pulse(0 {vdd} {10n-20p} 40p 40p {period/2-40p} {period})
rref ref_src ref_in 100
cref ref_in 0 20f
vrst rst_a 0 pwl(0 0 {release+1n} 0 {release+1.04n} {vdd})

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
aout [dig_locked dig_tracking dig_d2_3 dig_d2_2 dig_d2_1 dig_d2_0]
+ [st_locked st_tracking st_d3 st_d2 st_d1 st_d0] to_analog

* reference to the logic through the same kit buffers as the top
xrefbuf ref_clk ref_in vdd 0 sg13g2_buf_4
xreflogic ref_logic ref_clk vdd 0 sg13g2_buf_1

* detector on transistors, its keeper code and its buffers to the logic
vkeeper0 keeper0 0 {pre0*vdd}
vkeeper1 keeper1 0 {pre1*vdd}
vkeeper2 keeper2 0 {pre2*vdd}
vkeeper3 keeper3 0 {pre3*vdd}
xpd vdd 0 ref_in fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 phase_detector
xbu0 up0_logic up0 vdd 0 sg13g2_buf_1
xbu1 up1_logic up1 vdd 0 sg13g2_buf_1
xbu2 up2_logic up2 vdd 0 sg13g2_buf_1
xbu3 up3_logic up3 vdd 0 sg13g2_buf_1
xbd0 dn0_logic dn0 vdd 0 sg13g2_buf_1
xbd1 dn1_logic dn1 vdd 0 sg13g2_buf_1
xbd2 dn2_logic dn2 vdd 0 sg13g2_buf_1
xbd3 dn3_logic dn3 vdd 0 sg13g2_buf_1

* DCO and divider
* The code is captured on the rising edge of ref, as the register bank does. The divider is an
* exact divide by n, whose delay (a constant phase) is left out, and lag integrates
* 1 - period * fout / n in ps.
.model bank d_dff clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p
aclock [ref_clk] [dclk] to_digital
abank0 dig_code0 dclk null null bq0 null bank
abank1 dig_code1 dclk null null bq1 null bank
abank2 dig_code2 dclk null null bq2 null bank
abank3 dig_code3 dclk null null bq3 null bank
abank4 dig_code4 dclk null null bq4 null bank
abank5 dig_code5 dclk null null bq5 null bank
abank6 dig_code6 dclk null null bq6 null bank
abank7 dig_code7 dclk null null bq7 null bank
abank8 dig_code8 dclk null null bq8 null bank
aback [bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8]
+ [code_bit0 code_bit1 code_bit2 code_bit3 code_bit4 code_bit5 code_bit6 code_bit7 code_bit8] to_analog
bcode code 0 v=(1*v(code_bit0) + 2*v(code_bit1) + 4*v(code_bit2) + 8*v(code_bit3) + 16*v(code_bit4)
+ + 32*v(code_bit5) + 64*v(code_bit6) + 128*v(code_bit7) + 256*v(code_bit8))/{vdd}
bfout fout 0 v={offset} + {slope}*v(code)
blag 0 lag i=u(time-12n)*(1e12 - 1e12*{period}*v(fout)/{n})
clag lag 0 1 ic={start_error*1e12}
bfb fb_src 0 v={vdd}/2*(1 + tanh(90*sin(2*3.14159265358979*((time - 10n)/{period} - v(lag)*1e-12/{period}))))
rfb fb_src fb 100
cfb fb 0 5f

.option method=trap klu
.csparam stop={stop}
.control
set num_threads=1
tran 2p $&stop 0 25p uic
wrdata settling.dat v(ref_in) v(fb) v(lag) v(code) v(st_locked) v(st_d3) v(st_d2) v(st_d1) v(st_d0)
rusage all
.endc
.end
