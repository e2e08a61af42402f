* rufous-tick analog top: every analog block, with the kit buffers between it and the logic
*
* The logic runs beside this subcircuit (d_cosim in the benches). Its outputs arrive on the l_*
* ports and reach the blocks only through kit buffers; the detector's outputs, the reference and
* the output clock that the logic counts (count_clk) leave for the logic through kit buffers too.
* fb and the DCO outputs are brought out for the benches to observe.

.subckt rufous_tick_analog vdd vdd_cml vss ref_in clk_out fb dco_p dco_n
+ l_band0 l_band1 l_band2
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8
+ l_p0 l_p1 l_p2 l_n16 l_restart l_keeper0 l_keeper1 l_keeper2 l_keeper3
+ ref_logic up0_logic up1_logic up2_logic up3_logic dn0_logic dn1_logic dn2_logic dn3_logic count_clk

* bias
xbias vdd_cml vss ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div bias_cell

* reference clock to the DAC register bank, the divider's programme register and the logic
xrefbuf ref_clk ref_in vdd vss sg13g2_buf_4
xreflogic ref_logic ref_clk vdd vss sg13g2_buf_1

* band and code from the logic
xbb0 band0 l_band0 vdd vss sg13g2_buf_1
xbb1 band1 l_band1 vdd vss sg13g2_buf_1
xbb2 band2 l_band2 vdd vss sg13g2_buf_1
xbc0 code0 l_code0 vdd vss sg13g2_buf_1
xbc1 code1 l_code1 vdd vss sg13g2_buf_1
xbc2 code2 l_code2 vdd vss sg13g2_buf_1
xbc3 code3 l_code3 vdd vss sg13g2_buf_1
xbc4 code4 l_code4 vdd vss sg13g2_buf_1
xbc5 code5 l_code5 vdd vss sg13g2_buf_1
xbc6 code6 l_code6 vdd vss sg13g2_buf_1
xbc7 code7 l_code7 vdd vss sg13g2_buf_1
xbc8 code8 l_code8 vdd vss sg13g2_buf_1

* oscillator and output path
xdco vdd vdd_cml vss ib_dco ref_clk band0 band1 band2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 dco_p dco_n dco
xdiv2 vdd_cml vss ib_div2 dco_p dco_n out_p out_n cml_divide2
xconv vdd vdd_cml vss ib_conv_out out_p out_n out_cmos cml_to_cmos
xobuf vdd vss out_cmos clk_out output_buffer
* the logic's frequency counter and reference watchdog count the output clock; a buf_1 adds about
* 2 fF to out_cmos and keeps the logic's wiring off the output buffer's input
xcountbuf count_clk out_cmos vdd vss sg13g2_buf_1

* feedback divider
xbp0 p0_d l_p0 vdd vss sg13g2_buf_1
xbp1 p1_d l_p1 vdd vss sg13g2_buf_1
xbp2 p2_d l_p2 vdd vss sg13g2_buf_1
xbn16 n16_d l_n16 vdd vss sg13g2_buf_1
xbrestart restart_d l_restart vdd vss sg13g2_buf_1

* programme register
* The logic changes N and raises the restart on a falling edge of ref; one register takes them all
* on the next rising edge, with band and code in the DAC's bank, so the divider never counts with
* a half-changed programme and restarts with the new N.
xrp0 p0 p0_n ref_clk p0_d register_tie vdd vss sg13g2_dfrbp_1
xrp1 p1 p1_n ref_clk p1_d register_tie vdd vss sg13g2_dfrbp_1
xrp2 p2 p2_n ref_clk p2_d register_tie vdd vss sg13g2_dfrbp_1
xrn16 n16 n16_n ref_clk n16_d register_tie vdd vss sg13g2_dfrbp_1
xrrestart restart restart_n ref_clk restart_d register_tie vdd vss sg13g2_dfrbp_1
xregistertie register_tie vdd vss sg13g2_tiehi
xdivider vdd vdd_cml vss ib_divcml ib_conv_div out_p out_n p0 p1 p2 n16 restart fb divider

* phase detector
xbk0 keeper0 l_keeper0 vdd vss sg13g2_buf_1
xbk1 keeper1 l_keeper1 vdd vss sg13g2_buf_1
xbk2 keeper2 l_keeper2 vdd vss sg13g2_buf_1
xbk3 keeper3 l_keeper3 vdd vss sg13g2_buf_1
xpd vdd vss ref_in fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 phase_detector
xbu0 up0_logic up0 vdd vss sg13g2_buf_1
xbu1 up1_logic up1 vdd vss sg13g2_buf_1
xbu2 up2_logic up2 vdd vss sg13g2_buf_1
xbu3 up3_logic up3 vdd vss sg13g2_buf_1
xbd0 dn0_logic dn0 vdd vss sg13g2_buf_1
xbd1 dn1_logic dn1 vdd vss sg13g2_buf_1
xbd2 dn2_logic dn2 vdd vss sg13g2_buf_1
xbd3 dn3_logic dn3 vdd vss sg13g2_buf_1
.ends rufous_tick_analog
