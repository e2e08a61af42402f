* DCO carry kick: copy a steps from code 255 to 256 at one clock edge and back at the next, b and c hold 255 and 256

.param band0=0 band1=0 band2=0
.param first=1n period=4n setup=1n edge=40p tstep=5p tstop=17n

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* one bias cell a copy, spare outputs loaded
xbiasa vdd_cml 0 ibda ibva ibs1a ibca ibs2a bias_cell
xsink1a ibs1a ibs1a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2a ibs2a ibs2a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbiasb vdd_cml 0 ibdb ibvb ibs1b ibcb ibs2b bias_cell
xsink1b ibs1b ibs1b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2b ibs2b ibs2b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbiasc vdd_cml 0 ibdc ibvc ibs1c ibcc ibs2c bias_cell
xsink1c ibs1c ibs1c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2c ibs2c ibs2c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* band bits, static and shared
vb0 b0s 0 {band0*vdd}
vb1 b1s 0 {band1*vdd}
vb2 b2s 0 {band2*vdd}
xbb0 b0 b0s vdd 0 sg13g2_buf_1
xbb1 b1 b1s vdd 0 sg13g2_buf_1
xbb2 b2 b2s vdd 0 sg13g2_buf_1

* copy a: bits 0 to 7 low and bit 8 high for one clock period
vla low_s 0 pulse({vdd} 0 {first+period-setup} {edge} {edge} {period-edge} {4*period} 1)
vha high_s 0 pulse(0 {vdd} {first+period-setup} {edge} {edge} {period-edge} {4*period} 1)
xa0 a0 low_s vdd 0 sg13g2_buf_1
xa1 a1 low_s vdd 0 sg13g2_buf_1
xa2 a2 low_s vdd 0 sg13g2_buf_1
xa3 a3 low_s vdd 0 sg13g2_buf_1
xa4 a4 low_s vdd 0 sg13g2_buf_1
xa5 a5 low_s vdd 0 sg13g2_buf_1
xa6 a6 low_s vdd 0 sg13g2_buf_1
xa7 a7 low_s vdd 0 sg13g2_buf_1
xa8 a8 high_s vdd 0 sg13g2_buf_1

* copies b and c hold 255 and 256
vone one_s 0 {vdd}
vzero zero_s 0 0
xbc0 bc0 one_s vdd 0 sg13g2_buf_1
xbc1 bc1 one_s vdd 0 sg13g2_buf_1
xbc2 bc2 one_s vdd 0 sg13g2_buf_1
xbc3 bc3 one_s vdd 0 sg13g2_buf_1
xbc4 bc4 one_s vdd 0 sg13g2_buf_1
xbc5 bc5 one_s vdd 0 sg13g2_buf_1
xbc6 bc6 one_s vdd 0 sg13g2_buf_1
xbc7 bc7 one_s vdd 0 sg13g2_buf_1
xbc8 bc8 zero_s vdd 0 sg13g2_buf_1
xcc0 cc0 zero_s vdd 0 sg13g2_buf_1
xcc1 cc1 zero_s vdd 0 sg13g2_buf_1
xcc2 cc2 zero_s vdd 0 sg13g2_buf_1
xcc3 cc3 zero_s vdd 0 sg13g2_buf_1
xcc4 cc4 zero_s vdd 0 sg13g2_buf_1
xcc5 cc5 zero_s vdd 0 sg13g2_buf_1
xcc6 cc6 zero_s vdd 0 sg13g2_buf_1
xcc7 cc7 zero_s vdd 0 sg13g2_buf_1
xcc8 cc8 one_s vdd 0 sg13g2_buf_1

* one clock for the three banks: a load edge at first, then the step edges a period apart
vclk clk_s 0 pulse(0 {vdd} {first} {edge} {edge} {period/8} {period})
xbclk clk clk_s vdd 0 sg13g2_buf_4

* three DCOs, each with its /2 and the converter with its inverter load
xdcoa vdd vdd_cml 0 ibda clk b0 b1 b2 a0 a1 a2 a3 a4 a5 a6 a7 a8 outpa outna dco
xdiva vdd_cml 0 ibva outpa outna d2pa d2na cml_divide2
xcva vdd vdd_cml 0 ibca d2pa d2na cka cml_to_cmos
xlda ckba cka vdd 0 sg13g2_inv_2
xdcob vdd vdd_cml 0 ibdb clk b0 b1 b2 bc0 bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 outpb outnb dco
xdivb vdd_cml 0 ibvb outpb outnb d2pb d2nb cml_divide2
xcvb vdd vdd_cml 0 ibcb d2pb d2nb ckb cml_to_cmos
xldb ckbb ckb vdd 0 sg13g2_inv_2
xdcoc vdd vdd_cml 0 ibdc clk b0 b1 b2 cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 outpc outnc dco
xdivc vdd_cml 0 ibvc outpc outnc d2pc d2nc cml_divide2
xcvc vdd vdd_cml 0 ibcc d2pc d2nc ckc cml_to_cmos
xldc ckbc ckc vdd 0 sg13g2_inv_2

* the balanced rings sit at their metastable point after the operating point, so they are kicked
ikicka xdcoa.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
ikickb xdcob.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
ikickc xdcoc.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap klu
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
run
wrdata carry.txt v(d2pa)-v(d2na) v(d2pb)-v(d2nb) v(d2pc)-v(d2nc)
.endc
