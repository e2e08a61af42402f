* model fit: detector thresholds at one keeper code, fb stepped against ref each compare
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* fb moves tstep later each compare, from tstart on; one compare every period. The bench replaces
* vfb with a list of its own inputs.
.param keeper=6 period=4n first=1n tstep=1.5p tstart=-45p compares=61
.param k0={keeper-2*floor(keeper/2)} k1={floor(keeper/2)-2*floor(keeper/4)}
.param k2={floor(keeper/4)-2*floor(keeper/8)} k3={floor(keeper/8)-2*floor(keeper/16)}

vdd vdd 0 {vdd}
vss vss 0 0

* drivers: 30 ps edges behind kit inverters
vref ref_src 0 pulse({vdd} 0 {first} 30p 30p {period/2} {period})
vfb fb_src 0 pulse({vdd} 0 {first+tstart} 30p 30p {period/2} {period+tstep})
xdrv_ref ref ref_src vdd vss sg13g2_inv_2
xdrv_fb fb fb_src vdd vss sg13g2_inv_2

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

.csparam stop={first+compares*period}
* At fast, keeper code 15, the matrix went singular at a source's corner in a saturated compare
* ("timestep too small" at xdut.ya, with trap, gear and itl4=40 alike); 1 Tohm from every node to
* ground (1 pA at 1 V) lets it through and moves no threshold.
.option method=trap rshunt=1e12
* The step limit only sets the step between the edges, where every node is at rest, because each
* source corner is a breakpoint; 20 ps reads the same states as 5 ps at half the time.
.control
set num_threads=1
tran 2p $&stop 0 20p
wrdata pd.txt v(up0_in) v(up1_in) v(up2_in) v(up3_in) v(dn0_in) v(dn1_in) v(dn2_in) v(dn3_in)
.endc
.end
