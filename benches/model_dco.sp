* model fit: DCO frequency over a walk of band and code, captured on the 100 MHz reference as in the loop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* bias cell, with its two spare outputs sunk
xbias vdd_cml 0 ibd ibv ibs1 ibc ibs2 bias_cell
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* Band and code walk through one reference cycle a setting, as levels that kit buffers turn into
* bits. The bench replaces the two level sources with its schedule; each setting changes at the
* falling edge of the reference, half a cycle before the bank captures it, as the logic drives it.
.param period=10n first=0.5n tstep=6.25p stop=90.5n
vband band 0 pwl(0 3)
vcode code 0 pwl(0 0 5.5n 0 5.501n 64 15.5n 64 15.501n 128
+ 25.5n 128 25.501n 192 35.5n 192 35.501n 256 45.5n 256 45.501n 320
+ 55.5n 320 55.501n 384 65.5n 384 65.501n 448 75.5n 448 75.501n 511)

* bit k of a level, through 2 kohm and 10 fF into a kit buffer
.func bit(level, k) {floor(level/pow(2, k) + 1e-3) - 2*floor(level/pow(2, k+1) + 1e-3)}
bb0 b0_src 0 v={vdd}*bit(v(band), 0)
bb1 b1_src 0 v={vdd}*bit(v(band), 1)
bb2 b2_src 0 v={vdd}*bit(v(band), 2)
bc0 c0_src 0 v={vdd}*bit(v(code), 0)
bc1 c1_src 0 v={vdd}*bit(v(code), 1)
bc2 c2_src 0 v={vdd}*bit(v(code), 2)
bc3 c3_src 0 v={vdd}*bit(v(code), 3)
bc4 c4_src 0 v={vdd}*bit(v(code), 4)
bc5 c5_src 0 v={vdd}*bit(v(code), 5)
bc6 c6_src 0 v={vdd}*bit(v(code), 6)
bc7 c7_src 0 v={vdd}*bit(v(code), 7)
bc8 c8_src 0 v={vdd}*bit(v(code), 8)
rb0 b0_src b0_in 2k
cb0 b0_in 0 10f
rb1 b1_src b1_in 2k
cb1 b1_in 0 10f
rb2 b2_src b2_in 2k
cb2 b2_in 0 10f
rc0 c0_src c0_in 2k
cc0 c0_in 0 10f
rc1 c1_src c1_in 2k
cc1 c1_in 0 10f
rc2 c2_src c2_in 2k
cc2 c2_in 0 10f
rc3 c3_src c3_in 2k
cc3 c3_in 0 10f
rc4 c4_src c4_in 2k
cc4 c4_in 0 10f
rc5 c5_src c5_in 2k
cc5 c5_in 0 10f
rc6 c6_src c6_in 2k
cc6 c6_in 0 10f
rc7 c7_src c7_in 2k
cc7 c7_in 0 10f
rc8 c8_src c8_in 2k
cc8 c8_in 0 10f
xb0 b0 b0_in vdd 0 sg13g2_buf_1
xb1 b1 b1_in vdd 0 sg13g2_buf_1
xb2 b2 b2_in vdd 0 sg13g2_buf_1
xc0 c0 c0_in vdd 0 sg13g2_buf_1
xc1 c1 c1_in vdd 0 sg13g2_buf_1
xc2 c2 c2_in vdd 0 sg13g2_buf_1
xc3 c3 c3_in vdd 0 sg13g2_buf_1
xc4 c4 c4_in vdd 0 sg13g2_buf_1
xc5 c5 c5_in vdd 0 sg13g2_buf_1
xc6 c6 c6_in vdd 0 sg13g2_buf_1
xc7 c7 c7_in vdd 0 sg13g2_buf_1
xc8 c8 c8_in vdd 0 sg13g2_buf_1

* reference: 40 ps edges through a source impedance, then the analog top's buffer to the bank and
* the logic's buffer as its load
vref ref_src 0 pulse(0 {vdd} {first-20p} 40p 40p {period/2-40p} {period})
rref ref_src ref_in 100
cref ref_in 0 20f
xrefbuf clk ref_in vdd 0 sg13g2_buf_4
xreflogic ref_logic clk vdd 0 sg13g2_buf_1

* DCO, its /2, the converter and the converter's load
xdco vdd vdd_cml 0 ibd clk b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 c7 c8 outp outn dco
xdiv vdd_cml 0 ibv outp outn d2p d2n cml_divide2
xcv vdd vdd_cml 0 ibc d2p d2n ck cml_to_cmos
xld ckb ck vdd 0 sg13g2_inv_2

* the balanced ring sits at its metastable point after the operating point, so it is kicked
ikick xdco.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.csparam tstep={tstep} stop={stop}
.option method=trap klu
.control
set num_threads=1
tran $&tstep $&stop 0 $&tstep
wrdata dco.txt v(outp)-v(outn)
.endc
.end
