* pd_offset: input time of the sign flip, fb stepping 0.5 ps a cycle against ref
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* fb runs 0.5 ps a cycle slower than ref, from 15 ps early to 15 ps late
.param period=2.5n first=1n tstep=0.5p tstart=-15p

vdd vdd 0 {vdd}
vss vss 0 0

* drivers: 30 ps edges behind kit inverters
vref ref_src 0 pulse({vdd} 0 {first} 30p 30p 0.75n {period})
vfb fb_src 0 pulse({vdd} 0 {first+tstart} 30p 30p 0.75n {period+tstep})
xdrv_ref ref ref_src vdd vss sg13g2_inv_2
xdrv_fb fb fb_src vdd vss sg13g2_inv_2

* keeper code 7 through the logic's buffers, the code of an 8 ps step at typical
vcode_lo code_lo 0 0
vcode_hi code_hi 0 {vdd}
xk0 keeper0 code_hi vdd vss sg13g2_buf_1
xk1 keeper1 code_hi vdd vss sg13g2_buf_1
xk2 keeper2 code_hi vdd vss sg13g2_buf_1
xk3 keeper3 code_lo vdd vss sg13g2_buf_1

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

.option method=trap
* r ramps slowly, and a 20 ps step limit put picoseconds of noise on the output times; 10 ps gives
* the same flip as 5 ps in the nominal deck.
.tran 2p 154n 0 10p

* the first cycle with up0 set lies half a step past the flip
.meas tran up0_rise when v(up0_in)=0.6 rise=1
.meas tran offset_ps param='abs(tstart + tstep*(floor((up0_rise - first)/period) - 0.5))*1e12'
.end
