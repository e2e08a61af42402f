* divider: one N from 8 to 16, clocked by the output path's CML /2 at its own rate
* Ahead of this deck, benches/divider.py includes the corner's header, the cells, the kit's
* stdcells and spice/divider.sp, and sets modulus, settle, periods and points (time steps a /2
* output cycle). It runs every N in a run of its own, side by side. The count starts at the
* second feedback edge of the run and after settle.

.param fdco={2*modulus*100e6}
.param code={min(modulus-8, 7)}
.param b16={modulus >= 16 ? 1 : 0}
.param b0={b16 ? 0 : code - 2*floor(code/2)}
.param b1={b16 ? 0 : floor(code/2) - 2*floor(code/4)}
.param b2={b16 ? 0 : floor(code/4)}
.param tstop={settle + (periods+2)*10n}
.param step={2/(fdco*points)}

.option method=trap klu

* supplies
vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}
vss vss 0 0

xbias vdd_cml vss ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div bias_cell
xdcodiode ib_dco ib_dco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* The bias cell's loop also has a state with no current, which its start-up branch leaves at once.
* Newton is pointed at the conducting state, without which the operating point failed at the fast
* process, 125 C and low supplies.
.nodeset v(xbias.pg)={vdd_cml-0.95} v(xbias.n1)=0.3

* DCO stand-in: CML levels with 30 ps edges behind 500 ohm a side. Like the ring, it rests
* balanced at the common mode before its first edge, so the /2's coupling capacitors start at the
* clock's mean level and its first low phase crosses zero as far as every later one.
.param edge=30p period={1/fdco} high={vdd_cml} low={vdd_cml-0.3} middle={vdd_cml-0.15}
vdcop dco_ps 0 pwl(0 {middle} {edge/2} {high} {period/2-edge/2} {high} {period/2+edge/2} {low}
+ {period-edge/2} {low} {period+edge/2} {high} r={edge/2})
vdcon dco_ns 0 pwl(0 {middle} {edge/2} {low} {period/2-edge/2} {low} {period/2+edge/2} {high}
+ {period-edge/2} {high} {period+edge/2} {low} r={edge/2})
rdcop dco_ps dco_p 500
rdcon dco_ns dco_n 500

* output path: the /2 and its converter as the divider's neighbour
xdiv2 vdd_cml vss ib_div2 dco_p dco_n out_p out_n cml_divide2
xconvout vdd vdd_cml vss ib_conv_out out_p out_n out_cmos cml_to_cmos
xobuf out_load out_cmos vdd vss sg13g2_inv_4
cobuf out_load 0 20f

* The /2 starts with both latches decided, as noise and mismatch leave them in silicon. Its AC-coupled
* clock pairs see equal gates at DC, and at the fast corner and -40 C Newton fails on the balanced
* latch ("trouble with xdiv2.xq1a") once the divider loads the matrix.
.ic v(xdiv2.mp)={vdd_cml} v(xdiv2.mn)={vdd_cml-0.4} v(out_p)={vdd_cml} v(out_n)={vdd_cml-0.4}

* program bits through kit buffers
vb0 b0_src 0 {b0*vdd}
rb0 b0_src b0_in 200
xb0 b0_buf b0_in vdd vss sg13g2_buf_1
vb1 b1_src 0 {b1*vdd}
rb1 b1_src b1_in 200
xb1 b1_buf b1_in vdd vss sg13g2_buf_1
vb2 b2_src 0 {b2*vdd}
rb2 b2_src b2_in 200
xb2 b2_buf b2_in vdd vss sg13g2_buf_1
vb16 b16_src 0 {b16*vdd}
rb16 b16_src b16_in 200
xb16 b16_buf b16_in vdd vss sg13g2_buf_1

* restart held low: the count runs undisturbed
vrestart restart_src 0 0
rrestart restart_src restart_in 200
xrestart restart_buf restart_in vdd vss sg13g2_buf_1

xdut vdd vdd_cml vss ib_divcml ib_conv_div out_p out_n b0_buf b1_buf b2_buf b16_buf restart_buf fb divider

* Every TSPC cell and the retiming flop start from one decided state: clock stage and output nodes
* high, first stage low. Their dynamic nodes have no DC path while the clock is held, so without
* these start values the operating point fails at slow and fast.
.ic v(xdut.xcell2.qb)={vdd} v(xdut.xcell2.mb)={vdd} v(xdut.xcell2.y_a)={vdd} v(xdut.xcell2.y_b)={vdd} v(xdut.xcell2.x_a)=0 v(xdut.xcell2.x_b)=0
.ic v(xdut.xcell3.qb)={vdd} v(xdut.xcell3.mb)={vdd} v(xdut.xcell3.y_a)={vdd} v(xdut.xcell3.y_b)={vdd} v(xdut.xcell3.x_a)=0 v(xdut.xcell3.x_b)=0
.ic v(xdut.xcell4.qb)={vdd} v(xdut.xcell4.mb)={vdd} v(xdut.xcell4.y_a)={vdd} v(xdut.xcell4.y_b)={vdd} v(xdut.xcell4.x_a)=0 v(xdut.xcell4.x_b)=0
.ic v(xdut.xretime.qb)=0 v(xdut.xretime.x_a)={vdd} v(xdut.xretime.y_a)={vdd}

* detector's input buffer as the load on fb
xpdin pd_in fb vdd vss sg13g2_buf_8
cpdin pd_in 0 5f

.tran {step} {tstop} 0 {step}

.control
set num_threads=1
set wr_singlescale
run
wrdata divider.txt v(out_p)-v(out_n) v(fb) v(xdut.c1p)-v(xdut.c1n) v(xdut.xcell1.wb)
.endc
