* pd_input: input buffer delays of the detector with the loop's ref drive, for fb drivers and input stages
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* fb rises near first + k * period, ref tstart + k * tstep ahead of it
.param keeper=7 period=10n first={0.25*period} tstep=4p tstart=-8p compares=3 maxstep=10p
.param clkdiv=16 clkperiod={period/clkdiv} retime=92p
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
.subckt pd_loaded vdd vss ref fb keeper0 keeper1 keeper2 keeper3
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

* divider's retiming flop, clocked at clkdiv times the reference
vclk clk_src 0 pulse({vdd} 0 {first-retime-15p} 30p 30p {clkperiod/2-30p} {clkperiod})
xclk clk clk_src vdd vss sg13g2_inv_4
vd d_src 0 pulse({vdd} 0 {first-retime-clkperiod/2-15p} 30p 30p {floor(0.4*clkdiv)*clkperiod} {period})
xd d d_src vdd vss sg13g2_inv_1

* a: the flop's own output, as before the fb driver
xretime_a vdd vss clk d fb_a divider_retime
xref_a ref_a vdd vss ref_drive
xpd_a vdd vss ref_a fb_a keeper0 keeper1 keeper2 keeper3 pd_loaded

* b: buf_1 ahead of each input
xretime_b vdd vss clk d fb_b divider_retime
xref_b ref_b vdd vss ref_drive
xfront_rb refi_b ref_b vdd vss sg13g2_buf_1
xfront_fb fbi_b fb_b vdd vss sg13g2_buf_1
xpd_b vdd vss refi_b fbi_b keeper0 keeper1 keeper2 keeper3 pd_loaded

* c: buf_2 ahead of each input
xretime_c vdd vss clk d fb_c divider_retime
xref_c ref_c vdd vss ref_drive
xfront_rc refi_c ref_c vdd vss sg13g2_buf_2
xfront_fc fbi_c fb_c vdd vss sg13g2_buf_2
xpd_c vdd vss refi_c fbi_c keeper0 keeper1 keeper2 keeper3 pd_loaded

* d: inv_1 then inv_2 ahead of each input
xretime_d vdd vss clk d fb_d divider_retime
xref_d ref_d vdd vss ref_drive
xfront_rd1 refn_d ref_d vdd vss sg13g2_inv_1
xfront_rd2 refi_d refn_d vdd vss sg13g2_inv_2
xfront_fd1 fbn_d fb_d vdd vss sg13g2_inv_1
xfront_fd2 fbi_d fbn_d vdd vss sg13g2_inv_2
xpd_d vdd vss refi_d fbi_d keeper0 keeper1 keeper2 keeper3 pd_loaded

* e: fb through buf_4 after the retiming flop
xretime_e vdd vss clk d fbq_e divider_retime
xfbbuf_e fb_e fbq_e vdd vss sg13g2_buf_4
xref_e ref_e vdd vss ref_drive
xpd_e vdd vss ref_e fb_e keeper0 keeper1 keeper2 keeper3 pd_loaded

* f: fb through buf_8 after the retiming flop, as built
xretime_f vdd vss clk d fbq_f divider_retime
xfbbuf_f fb_f fbq_f vdd vss sg13g2_buf_8
xref_f ref_f vdd vss ref_drive
xpd_f vdd vss ref_f fb_f keeper0 keeper1 keeper2 keeper3 pd_loaded

.csparam stop={first+compares*period} maxstep={maxstep} half={vdd/2} low={0.2*vdd} high={0.8*vdd}
.option method=trap rshunt=1e12
.control
set num_threads=1
tran 2p $&stop 0 $&maxstep
wrdata pd_input.dat v(ref_a) v(fb_a) v(xpd_a.xdut.refb) v(xpd_a.xdut.fbb) v(xpd_a.xdut.ya) v(xpd_a.xdut.yb) v(ref_b) v(fb_b) v(xpd_b.xdut.refb) v(xpd_b.xdut.fbb) v(xpd_b.xdut.ya) v(xpd_b.xdut.yb) v(ref_c) v(fb_c) v(xpd_c.xdut.refb) v(xpd_c.xdut.fbb) v(xpd_c.xdut.ya) v(xpd_c.xdut.yb) v(ref_d) v(fb_d) v(xpd_d.xdut.refb) v(xpd_d.xdut.fbb) v(xpd_d.xdut.ya) v(xpd_d.xdut.yb) v(ref_e) v(fb_e) v(xpd_e.xdut.refb) v(xpd_e.xdut.fbb) v(xpd_e.xdut.ya) v(xpd_e.xdut.yb) v(ref_f) v(fb_f) v(xpd_f.xdut.refb) v(xpd_f.xdut.fbb) v(xpd_f.xdut.ya) v(xpd_f.xdut.yb)

* third compare: each input's edge, and its delay from the vdd/2 crossing to the generators
foreach x a b c d e f
  set refnode = ref_{$x}
  set fbnode = fb_{$x}
  set refbnode = xpd_{$x}.xdut.refb
  set fbbnode = xpd_{$x}.xdut.fbb
  meas tran tref when v($refnode)=$&half rise=3
  meas tran trefb when v($refbnode)=$&half rise=3
  meas tran tfb when v($fbnode)=$&half rise=3
  meas tran tfbb when v($fbbnode)=$&half rise=3
  meas tran reflow when v($refnode)=$&low rise=3
  meas tran refhigh when v($refnode)=$&high rise=3
  meas tran fblow when v($fbnode)=$&low rise=3
  meas tran fbhigh when v($fbnode)=$&high rise=3
  let edge_ref = (refhigh - reflow)*1e12
  let edge_fb = (fbhigh - fblow)*1e12
  let delay_ref = (trefb - tref)*1e12
  let delay_fb = (tfbb - tfb)*1e12
  let offset = delay_fb - delay_ref
  echo "edge_ref_ps_$x = $&edge_ref"
  echo "edge_fb_ps_$x = $&edge_fb"
  echo "delay_ref_ps_$x = $&delay_ref"
  echo "delay_fb_ps_$x = $&delay_fb"
  echo "offset_ps_$x = $&offset"
end
rusage all
.endc
.end
