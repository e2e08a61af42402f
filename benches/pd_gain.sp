* pd_gain: detector outputs against input time at one keeper code
* benches/pd_gain.py sets the .param line below for each run and includes the corner and cells first.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* fb steps tstep a cycle against ref, starting tstart from it
.param code=8 period=4n first=1n tstep=1p tstart=-30p cycles=61

* drivers: 30 ps edges behind kit inverters
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_src 0 pulse({vdd} 0 {first} 30p 30p {period/2} {period})
vfb fb_src 0 pulse({vdd} 0 {first+tstart} 30p 30p {period/2} {period+tstep})
xdrv_ref ref ref_src vdd vss sg13g2_inv_2
xdrv_fb fb fb_src vdd vss sg13g2_inv_2

* keeper code through the logic's buffers
vcode0 code0 0 {vdd*floor(code-2*floor(code/2))}
vcode1 code1 0 {vdd*floor(code/2-2*floor(code/4))}
vcode2 code2 0 {vdd*floor(code/4-2*floor(code/8))}
vcode3 code3 0 {vdd*floor(code/8)}
xk0 keeper0 code0 vdd vss sg13g2_buf_1
xk1 keeper1 code1 vdd vss sg13g2_buf_1
xk2 keeper2 code2 vdd vss sg13g2_buf_1
xk3 keeper3 code3 vdd vss sg13g2_buf_1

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

* With trap, Newton stopped converging at an input edge at slow (timestep too small, at 5 ps and at
* 4 ps step limits), and at slow and -40 C the operating point went to nan at some codes. Gear and a
* 1 Tohm shunt on every node pass both.
.option method=gear rshunt=1e12
.tran 2p {first+cycles*period} 0 4p
.control
set num_threads=1
run
wrdata pd_gain.txt v(ref) v(fb) v(xdut.ya) v(xdut.yb) v(xdut.yb0) v(xdut.yb3) v(up0_in) v(up1_in) v(up2_in) v(up3_in) v(dn0_in) v(dn1_in) v(dn2_in) v(dn3_in) v(xdut.yb1) v(xdut.yb2)
.endc
.end
