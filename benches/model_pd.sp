* model fit: detector thresholds at one keeper code, its inputs driven as the loop drives them
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* fb crosses vdd/2 near first + k * period at typical, and ref comes v(shift) ps ahead of it. The
* bench replaces vshift with a list of its own inputs.
.param keeper=6 period=4n first=1n compares=3
* leads from each source to its node's vdd/2 crossing at typical
.param retime=178p lead=3p
.param clkdiv=2 clkperiod={period/clkdiv}
.param sharp={100*period/10n}
.param k0={keeper-2*floor(keeper/2)} k1={floor(keeper/2)-2*floor(keeper/4)}
.param k2={floor(keeper/4)-2*floor(keeper/8)} k3={floor(keeper/8)-2*floor(keeper/16)}

vdd vdd 0 {vdd}
vss vss 0 0

* ref as the loop bench drives it: tanh edges through 100 ohm and 20 fF, loaded by the top's buffers
vshift shift 0 0
bsrc ref_src 0 v={vdd}/2*(1 + tanh({sharp}*sin(2*3.14159265358979*(time - {first} + {lead} + 1e-12*v(shift))/{period})))
rsrc ref_src ref 100
cwire ref 0 20f
xrefbuf ref_clk ref vdd vss sg13g2_buf_4
xreflogic ref_logic ref_clk vdd vss sg13g2_buf_1

* fb from the divider's retiming flop and its buf_8 driver; a kit inverter stands in for the
* converter that clocks the flop
vclk clk_src 0 pulse({vdd} 0 {first-retime-15p} 30p 30p {clkperiod/2-30p} {clkperiod})
xclk clk clk_src vdd vss sg13g2_inv_4
vd d_src 0 pulse({vdd} 0 {first-retime-clkperiod/2-15p} 30p 30p {floor(clkdiv/2)*clkperiod-30p} {period})
xd d d_src vdd vss sg13g2_inv_1
xretime vdd vss clk d fbq divider_retime
xfbdrive fb fbq vdd vss sg13g2_buf_8

* keeper code through the logic's buffers
vk0 k0_src 0 {k0*vdd}
vk1 k1_src 0 {k1*vdd}
vk2 k2_src 0 {k2*vdd}
vk3 k3_src 0 {k3*vdd}
xk0 keeper0 k0_src vdd vss sg13g2_buf_1
xk1 keeper1 k1_src vdd vss sg13g2_buf_1
xk2 keeper2 k2_src vdd vss sg13g2_buf_1
xk3 keeper3 k3_src vdd vss sg13g2_buf_1

xdut vdd vss ref fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 phase_detector

* the logic's input buffers as load
xl0 up0_in up0 vdd vss sg13g2_buf_1
xl1 up1_in up1 vdd vss sg13g2_buf_1
xl2 up2_in up2 vdd vss sg13g2_buf_1
xl3 up3_in up3 vdd vss sg13g2_buf_1
xl4 dn0_in dn0 vdd vss sg13g2_buf_1
xl5 dn1_in dn1 vdd vss sg13g2_buf_1
xl6 dn2_in dn2 vdd vss sg13g2_buf_1
xl7 dn3_in dn3 vdd vss sg13g2_buf_1

* Breakpoints alone: the bench puts a corner every few ps around each input edge and through the
* input buffers. Neither the tanh edge nor the flop's output has corners of its own, and at the
* 20 ps step limit alone fb's 16 ps edge came out 8 ps slow and its crossing 1.6 ps late.
vmark mark 0 0

* the flop starts with fb low, as the divider leaves reset
.nodeset v(fbq)=0 v(fb)=0
.csparam stop={first+compares*period}
* At fast, keeper code 15, the matrix went singular at a source's corner in a saturated compare
* ("timestep too small" at xdut.ya, with trap, gear and itl4=40 alike); 1 Tohm from every node to
* ground (1 pA at 1 V) lets it through and moves no threshold.
.option method=trap rshunt=1e12
.control
set num_threads=1
tran 2p $&stop 0 20p
wrdata pd.txt v(ref) v(fb) v(xdut.refb) v(xdut.fbb) v(up0_in) v(up1_in) v(up2_in) v(up3_in) v(dn0_in) v(dn1_in) v(dn2_in) v(dn3_in)
.endc
.end
