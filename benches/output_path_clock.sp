* output_path: CML /2, output converter and buffer into the tile load, from a DCO stand-in
.param period=312.5p tstep=6.25p stop=16n settle=4n

* one source a block, for its own power
vcml vdd_cml 0 {vdd_cml}
vcml_div2 vdd_cml_div2 0 {vdd_cml}
vdd_conv vdd_conv 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vcml_divider vdd_cml_divider 0 {vdd_cml}
vdd_divider vdd_divider 0 {vdd}

* bias cell; the DCO's share goes to a bench diode
xbias vdd_cml 0 ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div bias_cell
xdco_diode ib_dco ib_dco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* DCO stand-in: 0.3 V CML levels with 30 ps edges behind 500 ohm
vsp sp 0 pulse({vdd_cml-0.3} {vdd_cml} 0 30p 30p {period/2-30p} {period})
vsn sn 0 pulse({vdd_cml} {vdd_cml-0.3} 0 30p 30p {period/2-30p} {period})
rsp sp clkp 500
rsn sn clkn 500

* /2 loaded by the output converter and the divider's first cell, dividing by 2
xdiv2 vdd_cml_div2 0 ib_div2 clkp clkn outp outn cml_divide2
xconv vdd_conv vdd_cml 0 ib_conv_out outp outn clk_cmos cml_to_cmos
xdivider vdd_divider vdd_cml_divider 0 ib_divcml outp outn 0 0 divider_p divider_n divider_cml_cell

* the divider's converter hangs on the divider, so its bias goes to a bench diode
xconv_div_diode ib_conv_div ib_conv_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* buffer into the tile load
xbuf vdd_buf 0 clk_cmos clk_out output_buffer
ctile_near clk_out 0 0.25p
rtile clk_out tile_far 50
ctile_far tile_far 0 0.25p

.option method=trap
.tran {tstep} {stop}
.meas tran i_div2 avg i(vcml_div2) from={settle} to={stop}
.meas tran i_conv avg i(vdd_conv) from={settle} to={stop}
.meas tran i_buf avg i(vdd_buf) from={settle} to={stop}
.meas tran i_cml avg i(vcml) from={settle} to={stop}
.control
run
wrdata wave.txt v(clk_out) v(outp) v(outn) v(xdiv2.tail1) v(divider_p) v(divider_n)
.endc
