* pd_drive: detector zero against the way its inputs are driven, three detectors side by side
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* fb rises at first + k * period, ref tstart + k * tstep ahead of it
.param keeper=7 period=10n first={0.25*period} tstep=8p tstart=-40p compares=8 maxstep=10p
* clock and inverter leads that put each fb's vdd/2 crossing near first + k * period at typical
.param clkdiv=16 clkperiod={period/clkdiv} retime=92p inverter=22p
.param sharp={100*period/10n}
.param k0={keeper-2*floor(keeper/2)} k1={floor(keeper/2)-2*floor(keeper/4)}
.param k2={floor(keeper/4)-2*floor(keeper/8)} k3={floor(keeper/8)-2*floor(keeper/16)}

vdd vdd 0 {vdd}
vss vss 0 0

* keeper code through the logic's buffers
vk0 k0_src 0 {k0*vdd}
vk1 k1_src 0 {k1*vdd}
vk2 k2_src 0 {k2*vdd}
vk3 k3_src 0 {k3*vdd}
xk0 keeper0 k0_src vdd vss sg13g2_buf_1
xk1 keeper1 k1_src vdd vss sg13g2_buf_1
xk2 keeper2 k2_src vdd vss sg13g2_buf_1
xk3 keeper3 k3_src vdd vss sg13g2_buf_1

* reference as the loop bench drives it: tanh edges through 100 ohm, loaded by the top's buffers
.subckt ref_drive ref vdd vss
bsrc src 0 v={vdd}/2*(1 + tanh({sharp}*sin(2*3.14159265358979*(time - ({first} - {tstart}))/({period} - {tstep}))))
rsrc src ref 100
cwire ref 0 20f
xclk ref_clk ref vdd vss sg13g2_buf_4
xlogic ref_logic ref_clk vdd vss sg13g2_buf_1
.ends

* detector with the logic's input buffers as load
.subckt pd_loaded vdd vss ref fb keeper0 keeper1 keeper2 keeper3 up0 dn0
xdut vdd vss ref fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 phase_detector
xl0 up0_in up0 vdd vss sg13g2_buf_1
xl1 up1_in up1 vdd vss sg13g2_buf_1
xl2 up2_in up2 vdd vss sg13g2_buf_1
xl3 up3_in up3 vdd vss sg13g2_buf_1
xl4 dn0_in dn0 vdd vss sg13g2_buf_1
xl5 dn1_in dn1 vdd vss sg13g2_buf_1
xl6 dn2_in dn2 vdd vss sg13g2_buf_1
xl7 dn3_in dn3 vdd vss sg13g2_buf_1
.ends

* detector a: fb from the divider's retiming flop, clocked at clkdiv times the reference
vclk clk_src 0 pulse({vdd} 0 {first-retime-15p} 30p 30p {clkperiod/2-30p} {clkperiod})
xclk clk clk_src vdd vss sg13g2_inv_4
vd d_src 0 pulse({vdd} 0 {first-retime-clkperiod/2-15p} 30p 30p {floor(0.4*clkdiv)*clkperiod} {period})
xd d d_src vdd vss sg13g2_inv_1
xretime vdd vss clk d fb_a divider_retime
xref_a ref_a vdd vss ref_drive
xpd_a vdd vss ref_a fb_a keeper0 keeper1 keeper2 keeper3 up0_a dn0_a pd_loaded

* detector b: fb from a kit inverter, as the model's detector fit drives it
vfb_b fb_b_src 0 pulse({vdd} 0 {first-inverter-15p} 30p 30p {0.4*period} {period})
xfb_b fb_b fb_b_src vdd vss sg13g2_inv_2
xref_b ref_b vdd vss ref_drive
xpd_b vdd vss ref_b fb_b keeper0 keeper1 keeper2 keeper3 up0_b dn0_b pd_loaded

* detector c: fb with the reference's own edges, as the settling run drives it
bfb_c fb_c_src 0 v={vdd}/2*(1 + tanh({sharp}*sin(2*3.14159265358979*(time - {first})/{period})))
rfb_c fb_c_src fb_c 100
cfb_c fb_c 0 5f
xref_c ref_c vdd vss ref_drive
xpd_c vdd vss ref_c fb_c keeper0 keeper1 keeper2 keeper3 up0_c dn0_c pd_loaded

.nodeset v(fb_a)=0
.csparam stop={first+compares*period} maxstep={maxstep}
.option method=trap rshunt=1e12
.control
set num_threads=1
tran 2p $&stop 0 $&maxstep
wrdata pd_drive.dat v(ref_a) v(fb_a) v(xpd_a.xdut.refb) v(xpd_a.xdut.fbb) v(xpd_a.xdut.ya) v(xpd_a.xdut.yb) v(up0_a) v(dn0_a) v(ref_b) v(fb_b) v(xpd_b.xdut.refb) v(xpd_b.xdut.fbb) v(xpd_b.xdut.ya) v(xpd_b.xdut.yb) v(up0_b) v(dn0_b) v(ref_c) v(fb_c) v(xpd_c.xdut.refb) v(xpd_c.xdut.fbb) v(xpd_c.xdut.ya) v(xpd_c.xdut.yb) v(up0_c) v(dn0_c)
rusage all
.endc
.end
