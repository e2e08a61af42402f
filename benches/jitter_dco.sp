* Two DCO copies at one band, each at its own code; copy b takes periodic charge kicks at r1

.param band0=0 band1=0 band2=0
.param codea0=0 codea1=0 codea2=0 codea3=0 codea4=0 codea5=0 codea6=0 codea7=0 codea8=0
.param codeb0=0 codeb1=0 codeb2=0 codeb3=0 codeb4=0 codeb5=0 codeb6=0 codeb7=0 codeb8=0
.param tstop=10n tstep=2p tsave=2n
.param kick=0 kickfirst=5n kickedge=2p kickwidth=3p kickperiod=2n

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* one bias cell for each copy, spare outputs loaded
xbiasa vdd_cml 0 ibda ibva ibs1a ibca ibs2a bias_cell
xsink1a ibs1a ibs1a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2a ibs2a ibs2a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbiasb vdd_cml 0 ibdb ibvb ibs1b ibcb ibs2b bias_cell
xsink1b ibs1b ibs1b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2b ibs2b ibs2b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* static band bits through kit buffers
vb0 b0s 0 {band0*vdd}
vb1 b1s 0 {band1*vdd}
vb2 b2s 0 {band2*vdd}
xbb0 b0 b0s vdd 0 sg13g2_buf_1
xbb1 b1 b1s vdd 0 sg13g2_buf_1
xbb2 b2 b2s vdd 0 sg13g2_buf_1

* static code bits of copy a
vca0 ca0s 0 {codea0*vdd}
vca1 ca1s 0 {codea1*vdd}
vca2 ca2s 0 {codea2*vdd}
vca3 ca3s 0 {codea3*vdd}
vca4 ca4s 0 {codea4*vdd}
vca5 ca5s 0 {codea5*vdd}
vca6 ca6s 0 {codea6*vdd}
vca7 ca7s 0 {codea7*vdd}
vca8 ca8s 0 {codea8*vdd}
xbca0 ca0 ca0s vdd 0 sg13g2_buf_1
xbca1 ca1 ca1s vdd 0 sg13g2_buf_1
xbca2 ca2 ca2s vdd 0 sg13g2_buf_1
xbca3 ca3 ca3s vdd 0 sg13g2_buf_1
xbca4 ca4 ca4s vdd 0 sg13g2_buf_1
xbca5 ca5 ca5s vdd 0 sg13g2_buf_1
xbca6 ca6 ca6s vdd 0 sg13g2_buf_1
xbca7 ca7 ca7s vdd 0 sg13g2_buf_1
xbca8 ca8 ca8s vdd 0 sg13g2_buf_1

* static code bits of copy b
vcb0 cb0s 0 {codeb0*vdd}
vcb1 cb1s 0 {codeb1*vdd}
vcb2 cb2s 0 {codeb2*vdd}
vcb3 cb3s 0 {codeb3*vdd}
vcb4 cb4s 0 {codeb4*vdd}
vcb5 cb5s 0 {codeb5*vdd}
vcb6 cb6s 0 {codeb6*vdd}
vcb7 cb7s 0 {codeb7*vdd}
vcb8 cb8s 0 {codeb8*vdd}
xbcb0 cb0 cb0s vdd 0 sg13g2_buf_1
xbcb1 cb1 cb1s vdd 0 sg13g2_buf_1
xbcb2 cb2 cb2s vdd 0 sg13g2_buf_1
xbcb3 cb3 cb3s vdd 0 sg13g2_buf_1
xbcb4 cb4 cb4s vdd 0 sg13g2_buf_1
xbcb5 cb5 cb5s vdd 0 sg13g2_buf_1
xbcb6 cb6 cb6s vdd 0 sg13g2_buf_1
xbcb7 cb7 cb7s vdd 0 sg13g2_buf_1
xbcb8 cb8 cb8s vdd 0 sg13g2_buf_1

* one clock edge loads both banks
vclk clks 0 pulse(0 {vdd} 100p 40p 40p 1u 2u)
xbclk clk clks vdd 0 sg13g2_buf_2

* copies, each with its /2 and the converter with its inverter load
xdcoa vdd vdd_cml 0 ibda clk b0 b1 b2 ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 outpa outna dco
xdiva vdd_cml 0 ibva outpa outna d2pa d2na cml_divide2
xcva vdd vdd_cml 0 ibca d2pa d2na cka cml_to_cmos
xlda ckba cka vdd 0 sg13g2_inv_2
xdcob vdd vdd_cml 0 ibdb clk b0 b1 b2 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 outpb outnb dco
xdivb vdd_cml 0 ibvb outpb outnb d2pb d2nb cml_divide2
xcvb vdd vdd_cml 0 ibcb d2pb d2nb ckb cml_to_cmos
xldb ckbb ckb vdd 0 sg13g2_inv_2

* the balanced rings sit at their metastable point after the operating point, so both get the same start kick
istarta xdcoa.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
istartb xdcob.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

* charge kicks into r1 of copy b, differential: the source takes charge from r1n and puts it on r1p
ikick xdcob.r1n xdcob.r1p pulse(0 {kick} {kickfirst} {kickedge} {kickedge} {kickwidth} {kickperiod})

.option method=trap
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata dco.txt v(xdcoa.r1p)-v(xdcoa.r1n) v(xdcob.r1p)-v(xdcob.r1n) v(xdcoa.r4p)-v(xdcoa.r4n) v(xdcoa.r1p) v(xdcoa.r1n)
.endc
